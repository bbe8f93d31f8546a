// Word-oriented March C- self-test of the dual-port macro, each port alone and then both at once.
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

  localparam logic [4:0] LAST_ADDRESS    = 5'd31;
  localparam logic [3:0] LAST_ROW        = 4'd15;
  localparam logic [2:0] LAST_ELEMENT    = 3'd5;
  localparam logic [3:0] LAST_STEP       = 4'd9;
  localparam logic [1:0] LAST_BACKGROUND = 2'd3;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;
  typedef enum logic [1:0] {MARCH_A, MARCH_B, BOTH_PORTS} phase_t;

  // ELEMENT DIRECTION
  function automatic logic descends(input logic [2:0] index);
    return index == 3'd3 || index == 3'd4;
  endfunction

  function automatic logic [4:0] first_address(input logic [2:0] index);
    return descends(index) ? LAST_ADDRESS : 5'd0;
  endfunction

  // BACKGROUNDS
  // Bit b of background k, for k from 1 to 3, is the complement of bit k-1
  // of b. Two bits of a word differ in some bit of their index, so one
  // background writes them opposite, and March C- writes it and its
  // complement, which gives both orders.
  function automatic logic [7:0] background_word(input logic [1:0] index);
    case (index)
      2'd0:    return 8'h00;
      2'd1:    return 8'h55;
      2'd2:    return 8'h33;
      default: return 8'h0F;
    endcase
  endfunction

  // TWO-PORT ELEMENT
  // Each row takes ten steps, from both its words holding the background D
  // back to both holding D. Word e has ADDR[0] = 0 and word o has ADDR[0] = 1.
  // Each port's access is {write, half, complement of D}.
  //
  // | Step | Port A      | Port B      | Covers                                     |
  // |------|-------------|-------------|--------------------------------------------|
  // | 0    | read e, D   | read e, D   | both ports reading e holding D             |
  // | 1    | write o, ~D | read e, D   | A writes while B reads, e after step 0     |
  // | 2    | read o, ~D  | read o, ~D  | both ports reading o holding ~D            |
  // | 3    | read o, ~D  | write e, D  | B writes while A reads, o after step 2     |
  // | 4    | write e, ~D | read o, ~D  | e to ~D                                    |
  // | 5    | read e, ~D  | read e, ~D  | both ports reading e holding ~D            |
  // | 6    | read e, ~D  | write o, D  | B writes while A reads, e after step 5     |
  // | 7    | read o, D   | read o, D   | both ports reading o holding D             |
  // | 8    | write e, ~D | read o, D   | A writes while B reads, o after step 7     |
  // | 9    | read o, D   | write e, D  | e back to D                                |
  //
  // Steps 1, 3, 6 and 8 write the complement of the word being read, with
  // each port writing each half once. Steps 4 and 9 only move the row's data.
  // A port never writes the word that the other port reads in the same cycle,
  // since the macro returns undefined data for that.
  function automatic logic [5:0] two_port_step(input logic [3:0] step);
    case (step)
      4'd0:    return {3'b000, 3'b000};
      4'd1:    return {3'b111, 3'b000};
      4'd2:    return {3'b011, 3'b011};
      4'd3:    return {3'b011, 3'b100};
      4'd4:    return {3'b101, 3'b011};
      4'd5:    return {3'b001, 3'b001};
      4'd6:    return {3'b001, 3'b110};
      4'd7:    return {3'b010, 3'b010};
      4'd8:    return {3'b101, 3'b010};
      default: return {3'b010, 3'b100};
    endcase
  endfunction

  state_t     state;
  logic       start_previous;
  phase_t     phase;
  logic [1:0] background;
  logic [2:0] element;
  logic [4:0] address;
  logic       second;
  logic [3:0] step;

  // Each issued access keeps its background and whether its word is the
  // complement, rather than the word, until its read is compared.
  logic [1:0] issued_background;
  logic       a_issued_invert;
  logic       b_issued_invert;
  logic [1:0] check_background;
  logic       a_check_valid;
  logic       a_check_invert;
  logic [4:0] a_check_address;
  logic       b_check_valid;
  logic       b_check_invert;
  logic [4:0] b_check_address;

  logic       start_rise;
  logic [7:0] zero_word;
  logic [7:0] one_word;
  logic       paired;
  logic       writing;
  logic       last_address;
  logic       march_invert;
  logic [3:0] row;
  logic       a_step_write, a_step_half, a_step_invert;
  logic       b_step_write, b_step_half, b_step_invert;
  logic       pass_done;

  logic       a_next_en;
  logic       a_next_we;
  logic [4:0] a_next_addr;
  logic       a_next_invert;
  logic       b_next_en;
  logic       b_next_we;
  logic [4:0] b_next_addr;
  logic       b_next_invert;

  logic [7:0] a_check_expected;
  logic [7:0] b_check_expected;
  logic       a_miscompare;
  logic       b_miscompare;
  logic       a_failed;
  logic       b_failed;

  // CURRENT OPERATION
  // Icarus makes an always_comb sensitive to a whole vector for a constant
  // select and warns, so the selects are continuous assignments.
  assign row = address[4:1];
  assign {a_step_write, a_step_half, a_step_invert,
          b_step_write, b_step_half, b_step_invert} = two_port_step(step);

  // Start is taken on its rising edge, so a level held high runs once.
  // Elements 1 and 3 read zero and write one, elements 2 and 4 the reverse.
  // The word of a port's next access, written or expected, is the
  // background or its complement.
  always_comb begin
    start_rise    = start && !start_previous;
    zero_word     = background_word(background);
    one_word      = ~zero_word;

    // March C-
    paired        = element != 3'd0 && element != LAST_ELEMENT;
    writing       = element == 3'd0 || (paired && second);
    last_address  = address == (descends(element) ? 5'd0 : LAST_ADDRESS);
    march_invert  = writing ? element == 3'd1 || element == 3'd3
                            : element == 3'd2 || element == 3'd4;

    if (phase == BOTH_PORTS)
      pass_done = step == LAST_STEP && row == LAST_ROW;
    else
      pass_done = !(paired && !second) && last_address && element == LAST_ELEMENT;

    // Accesses of the next cycle
    case (phase)
      MARCH_A: begin
        a_next_en     = 1'b1;
        a_next_we     = writing;
        a_next_addr   = address;
        a_next_invert = march_invert;
        b_next_en     = 1'b0;
        b_next_we     = 1'b0;
        b_next_addr   = 5'd0;
        b_next_invert = 1'b0;
      end
      MARCH_B: begin
        a_next_en     = 1'b0;
        a_next_we     = 1'b0;
        a_next_addr   = 5'd0;
        a_next_invert = 1'b0;
        b_next_en     = 1'b1;
        b_next_we     = writing;
        b_next_addr   = address;
        b_next_invert = march_invert;
      end
      default: begin
        a_next_en     = 1'b1;
        a_next_we     = a_step_write;
        a_next_addr   = {row, a_step_half};
        a_next_invert = a_step_invert;
        b_next_en     = 1'b1;
        b_next_we     = b_step_write;
        b_next_addr   = {row, b_step_half};
        b_next_invert = b_step_invert;
      end
    endcase

    // Words of the reads being compared
    a_check_expected = background_word(check_background) ^ {8{a_check_invert}};
    b_check_expected = background_word(check_background) ^ {8{b_check_invert}};

    // An unknown DOUT takes the else branch in simulation and miscompares.
    if (a_dout == a_check_expected)
      a_miscompare = 1'b0;
    else
      a_miscompare = 1'b1;
    if (b_dout == b_check_expected)
      b_miscompare = 1'b0;
    else
      b_miscompare = 1'b1;
    a_failed = a_check_valid && a_miscompare;
    b_failed = b_check_valid && b_miscompare;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      start_previous    <= 1'b0;
      phase             <= MARCH_A;
      background        <= 2'd0;
      element           <= 3'd0;
      address           <= 5'd0;
      second            <= 1'b0;
      step              <= 4'd0;
      issued_background <= 2'd0;
      a_issued_invert   <= 1'b0;
      b_issued_invert   <= 1'b0;
      check_background  <= 2'd0;
      a_check_valid     <= 1'b0;
      a_check_invert    <= 1'b0;
      a_check_address   <= 5'd0;
      b_check_valid     <= 1'b0;
      b_check_invert    <= 1'b0;
      b_check_address   <= 5'd0;
      done              <= 1'b0;
      fail              <= 1'b0;
      fail_port         <= 1'b0;
      fail_address      <= 5'd0;
      fail_data         <= 8'h00;
      a_en              <= 1'b0;
      a_we              <= 1'b0;
      a_addr            <= 5'd0;
      a_din             <= 8'h00;
      b_en              <= 1'b0;
      b_we              <= 1'b0;
      b_addr            <= 5'd0;
      b_din             <= 8'h00;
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
        a_en              <= a_next_en;
        a_we              <= a_next_we;
        a_addr            <= a_next_addr;
        a_din             <= a_next_we ? (a_next_invert ? one_word : zero_word) : 8'h00;
        a_issued_invert   <= a_next_invert;
        b_en              <= b_next_en;
        b_we              <= b_next_we;
        b_addr            <= b_next_addr;
        b_din             <= b_next_we ? (b_next_invert ? one_word : zero_word) : 8'h00;
        b_issued_invert   <= b_next_invert;
        issued_background <= background;
      end

      // SEQUENCE
      // Each background runs March C- on port A, then on port B, then the
      // two-port element.
      case (state)
        IDLE, FINISHED: begin
          if (start_rise) begin
            state        <= RUN;
            phase        <= MARCH_A;
            background   <= 2'd0;
            element      <= 3'd0;
            address      <= 5'd0;
            second       <= 1'b0;
            step         <= 4'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_port    <= 1'b0;
            fail_address <= 5'd0;
            fail_data    <= 8'h00;
          end
        end
        RUN: begin
          if (pass_done) begin
            element <= 3'd0;
            address <= 5'd0;
            second  <= 1'b0;
            step    <= 4'd0;
            case (phase)
              MARCH_A: phase <= MARCH_B;
              MARCH_B: phase <= BOTH_PORTS;
              default: begin
                phase <= MARCH_A;
                if (background != LAST_BACKGROUND)
                  background <= background + 2'd1;
                else
                  state <= DRAIN;
              end
            endcase
          end else if (phase == BOTH_PORTS) begin
            if (step != LAST_STEP) begin
              step <= step + 4'd1;
            end else begin
              step    <= 4'd0;
              address <= address + 5'd2;
            end
          end else if (paired && !second) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (!last_address) begin
              address <= descends(element) ? address - 5'd1 : address + 5'd1;
            end else begin
              element <= element + 3'd1;
              address <= first_address(element + 3'd1);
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
      // When both ports miscompare in one cycle, port A is reported.
      a_check_valid    <= a_en && !a_we;
      a_check_invert   <= a_issued_invert;
      a_check_address  <= a_addr;
      b_check_valid    <= b_en && !b_we;
      b_check_invert   <= b_issued_invert;
      b_check_address  <= b_addr;
      check_background <= issued_background;

      if ((a_failed || b_failed) && (state == RUN || state == DRAIN)) begin
        state         <= FINISHED;
        done          <= 1'b1;
        fail          <= 1'b1;
        fail_port     <= !a_failed;
        fail_address  <= a_failed ? a_check_address : b_check_address;
        fail_data     <= a_failed ? a_dout : b_dout;
        a_check_valid <= 1'b0;
        b_check_valid <= 1'b0;
        a_en          <= 1'b0;
        a_we          <= 1'b0;
        b_en          <= 1'b0;
        b_we          <= 1'b0;
      end
    end
  end

endmodule
