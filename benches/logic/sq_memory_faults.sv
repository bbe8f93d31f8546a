`timescale 1ns/1ps

module sq_memory_faults #(
  parameter             FAULT         = "none",
  parameter logic [4:0] ADDRESS       = 5'd0,
  parameter int         BIT           = 0,
  parameter logic [4:0] AGGRESSOR     = 5'd0,
  parameter int         AGGRESSOR_BIT = 0
) (
  input  logic       A_CLK, A_EN, A_WE,
  input  logic [4:0] A_ADDR,
  input  logic [7:0] A_DIN,
  output logic [7:0] A_DOUT,
  input  logic       B_CLK, B_EN, B_WE,
  input  logic [4:0] B_ADDR,
  input  logic [7:0] B_DIN,
  output logic [7:0] B_DOUT
);

  // FAULT KINDS
  // stuck_at_0, stuck_at_1  cell (ADDRESS, BIT) reads a constant on both ports
  // no_rise, no_fall        cell (ADDRESS, BIT) keeps 0, or 1, when written the other way
  // coupling_rise_one       a 0 to 1 write of (AGGRESSOR, BIT) sets (ADDRESS, BIT) to 1
  // port_b_read_one         port B reads (ADDRESS, BIT) as 1, port A reads it correctly
  // word_coupling_rise_one  a 0 to 1 write of (ADDRESS, AGGRESSOR_BIT) sets (ADDRESS, BIT) to 1
  // read_disturb_two_port   both ports reading ADDRESS in one cycle flip (ADDRESS, BIT),
  //                         after the reads of that cycle
  // write_b_read_a          port A reads (ADDRESS, BIT) as the bit that port B writes to
  //                         the other half of the row in the same cycle
  localparam bit STUCK     = FAULT == "stuck_at_0" || FAULT == "stuck_at_1";
  localparam bit STUCK_ONE = FAULT == "stuck_at_1";
  localparam bit NO_RISE   = FAULT == "no_rise";
  localparam bit NO_FALL   = FAULT == "no_fall";
  localparam bit COUPLING  = FAULT == "coupling_rise_one";
  localparam bit PORT_B    = FAULT == "port_b_read_one";
  localparam bit WORD      = FAULT == "word_coupling_rise_one";
  localparam bit DISTURB   = FAULT == "read_disturb_two_port";
  localparam bit WRITE_B   = FAULT == "write_b_read_a";
  localparam bit CELL      = STUCK || NO_RISE || NO_FALL || COUPLING || WORD || DISTURB;

  localparam logic [7:0] MASK = 8'b1 << BIT;

  logic [7:0] a_model_dout;
  logic [7:0] b_model_dout;

  sq_dpram32x8 macro (
    .A_CLK, .A_EN, .A_WE, .A_ADDR, .A_DIN, .A_DOUT(a_model_dout),
    .B_CLK, .B_EN, .B_WE, .B_ADDR, .B_DIN, .B_DOUT(b_model_dout)
  );

  initial
    if (FAULT != "none" && !CELL && !PORT_B && !WRITE_B)
      $fatal(1, "sq_memory_faults: unknown fault %s", FAULT);
    else if (WORD && AGGRESSOR_BIT == BIT)
      $fatal(1, "sq_memory_faults: %s needs two bits of one word", FAULT);

  // FAULTY CELL SHADOW
  // The model keeps the fault-free word. The shadow holds what the faulty
  // cell stores, and reads of that cell take the bit from the shadow.
  logic victim    = 1'bx;
  logic aggressor = 1'bx;

  task automatic write_cell(input logic [4:0] address, input logic [7:0] data);
    logic value;
    value = data[BIT];
    if (address == ADDRESS) begin
      if (NO_RISE && value && victim === 1'b0)
        victim <= 1'b0;
      else if (NO_FALL && !value && victim === 1'b1)
        victim <= 1'b1;
      else
        victim <= value;
    end
    if (COUPLING && address == AGGRESSOR) begin
      if (value && aggressor === 1'b0)
        victim <= 1'b1;
      aggressor <= value;
    end
    if (WORD && address == ADDRESS) begin
      if (data[AGGRESSOR_BIT] && aggressor === 1'b0)
        victim <= 1'b1;
      aggressor <= data[AGGRESSOR_BIT];
    end
  endtask

  always @(posedge A_CLK)
    if (A_EN && A_WE)
      write_cell(A_ADDR, A_DIN);

  always @(posedge B_CLK)
    if (B_EN && B_WE)
      write_cell(B_ADDR, B_DIN);

  // TWO-PORT CYCLES
  // The bench runs both ports from one clock, so one cycle of both ports is
  // one edge of A_CLK, where both ports' inputs are those of that cycle.
  logic a_reads;
  logic b_reads;
  logic row_written_by_b;

  assign a_reads          = A_EN && !A_WE;
  assign b_reads          = B_EN && !B_WE;
  assign row_written_by_b = B_EN && B_WE && B_ADDR == {ADDRESS[4:1], !ADDRESS[0]};

  always @(posedge A_CLK)
    if (DISTURB && a_reads && b_reads && A_ADDR == ADDRESS && B_ADDR == ADDRESS)
      victim <= !victim;

  // READ PATH OVERRIDE
  logic a_override = 1'b0;
  logic b_override = 1'b0;
  logic a_value;
  logic b_value;

  always @(posedge A_CLK)
    if (a_reads) begin
      a_override <= (CELL || (WRITE_B && row_written_by_b)) && A_ADDR == ADDRESS;
      a_value    <= STUCK ? STUCK_ONE : WRITE_B ? B_DIN[BIT] : victim;
    end

  always @(posedge B_CLK)
    if (b_reads) begin
      b_override <= (CELL || PORT_B) && B_ADDR == ADDRESS;
      b_value    <= STUCK ? STUCK_ONE : PORT_B ? 1'b1 : victim;
    end

  assign A_DOUT = a_override ? (a_model_dout & ~MASK) | ({8{a_value}} & MASK) : a_model_dout;
  assign B_DOUT = b_override ? (b_model_dout & ~MASK) | ({8{b_value}} & MASK) : b_model_dout;

endmodule
