// March C- self-test of both ports of the dual-port macro, one port at a time.
module sq_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,          // pulse or level; a run starts on start while idle
  output logic       done,           // high once the run has ended, until the next start
  output logic       fail,           // high with done when a read miscompared
  output logic       fail_port,      // 0 port A, 1 port B
  output logic [4:0] fail_address,
  output logic [7:0] fail_data,      // the word read
  output logic       a_en, a_we,
  output logic [4:0] a_addr,
  output logic [7:0] a_din,
  input  logic [7:0] a_dout,
  output logic       b_en, b_we,
  output logic [4:0] b_addr,
  output logic [7:0] b_din,
  input  logic [7:0] b_dout
);

  localparam logic [4:0] LAST_ADDRESS = 5'd31;
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

  // ELEMENT DIRECTION
  function automatic logic descends(input logic [2:0] index);
    return index == 3'd3 || index == 3'd4;
  endfunction

  function automatic logic [4:0] first_address(input logic [2:0] index);
    return descends(index) ? LAST_ADDRESS : 5'd0;
  endfunction

  state_t     state;
  logic       start_previous;
  logic       port;
  logic       background;
  logic [2:0] element;
  logic [4:0] address;
  logic       second;
  logic [7:0] issued_expected;

  logic       check_valid;
  logic       check_port;
  logic [4:0] check_address;
  logic [7:0] check_expected;

  logic       start_rise;
  logic       paired;
  logic       writing;
  logic       last_address;
  logic [7:0] zero_word;
  logic [7:0] one_word;
  logic [7:0] read_expected;
  logic [7:0] write_word;
  logic [7:0] read_word;
  logic       miscompare;

  // CURRENT OPERATION
  // Start is taken on its rising edge, so a level held high runs once.
  // Elements 1 and 3 read zero and write one, elements 2 and 4 the reverse.
  always_comb begin
    start_rise    = start && !start_previous;
    paired        = element != 3'd0 && element != LAST_ELEMENT;
    writing       = element == 3'd0 || (paired && second);
    last_address  = address == (descends(element) ? 5'd0 : LAST_ADDRESS);
    zero_word     = {8{background}};
    one_word      = ~zero_word;
    read_expected = (element == 3'd2 || element == 3'd4) ? one_word : zero_word;
    write_word    = (element == 3'd1 || element == 3'd3) ? one_word : zero_word;
    read_word     = check_port ? b_dout : a_dout;

    // An unknown DOUT takes the else branch in simulation and miscompares.
    if (read_word == check_expected)
      miscompare = 1'b0;
    else
      miscompare = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      start_previous  <= 1'b0;
      port            <= 1'b0;
      background      <= 1'b0;
      element         <= 3'd0;
      address         <= 5'd0;
      second          <= 1'b0;
      issued_expected <= 8'h00;
      check_valid     <= 1'b0;
      check_port      <= 1'b0;
      check_address   <= 5'd0;
      check_expected  <= 8'h00;
      done            <= 1'b0;
      fail            <= 1'b0;
      fail_port       <= 1'b0;
      fail_address    <= 5'd0;
      fail_data       <= 8'h00;
      a_en            <= 1'b0;
      a_we            <= 1'b0;
      a_addr          <= 5'd0;
      a_din           <= 8'h00;
      b_en            <= 1'b0;
      b_we            <= 1'b0;
      b_addr          <= 5'd0;
      b_din           <= 8'h00;
    end else begin
      start_previous <= start;

      // ISSUE
      a_en   <= 1'b0;
      a_we   <= 1'b0;
      a_addr <= 5'd0;
      a_din  <= 8'h00;
      b_en   <= 1'b0;
      b_we   <= 1'b0;
      b_addr <= 5'd0;
      b_din  <= 8'h00;

      if (state == RUN) begin
        if (port) begin
          b_en   <= 1'b1;
          b_we   <= writing;
          b_addr <= address;
          b_din  <= writing ? write_word : 8'h00;
        end else begin
          a_en   <= 1'b1;
          a_we   <= writing;
          a_addr <= address;
          a_din  <= writing ? write_word : 8'h00;
        end
        issued_expected <= read_expected;
      end

      // SEQUENCE
      case (state)
        IDLE, FINISHED: begin
          if (start_rise) begin
            state        <= RUN;
            port         <= 1'b0;
            background   <= 1'b0;
            element      <= 3'd0;
            address      <= 5'd0;
            second       <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_port    <= 1'b0;
            fail_address <= 5'd0;
            fail_data    <= 8'h00;
          end
        end
        RUN: begin
          if (paired && !second) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (!last_address) begin
              address <= descends(element) ? address - 5'd1 : address + 5'd1;
            end else if (element != LAST_ELEMENT) begin
              element <= element + 3'd1;
              address <= first_address(element + 3'd1);
            end else begin
              element <= 3'd0;
              address <= 5'd0;
              if (!background) begin
                background <= 1'b1;
              end else if (!port) begin
                background <= 1'b0;
                port       <= 1'b1;
              end else begin
                state <= DRAIN;
              end
            end
          end
        end
        DRAIN: begin
          // The last read is compared at this edge once its enable has dropped.
          if (!a_en && !b_en) begin
            state <= FINISHED;
            done  <= 1'b1;
          end
        end
        default: state <= IDLE;
      endcase

      // CHECK
      // The macro captures a read at the edge after it is issued, and DOUT is
      // compared at the edge after that. The access issued at the edge before a
      // miscompare is captured at the miscompare's edge, so it still takes place.
      check_valid    <= (a_en && !a_we) || (b_en && !b_we);
      check_port     <= b_en;
      check_address  <= b_en ? b_addr : a_addr;
      check_expected <= issued_expected;

      if (check_valid && miscompare && (state == RUN || state == DRAIN)) begin
        state        <= FINISHED;
        done         <= 1'b1;
        fail         <= 1'b1;
        fail_port    <= check_port;
        fail_address <= check_address;
        fail_data    <= read_word;
        check_valid  <= 1'b0;
        a_en         <= 1'b0;
        a_we         <= 1'b0;
        b_en         <= 1'b0;
        b_we         <= 1'b0;
      end
    end
  end

endmodule
