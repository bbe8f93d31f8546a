`timescale 1ns/1ps

module sq_memory_faults #(
  parameter             FAULT     = "none",
  parameter logic [4:0] ADDRESS   = 5'd0,
  parameter int         BIT       = 0,
  parameter logic [4:0] AGGRESSOR = 5'd0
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
  localparam bit STUCK     = FAULT == "stuck_at_0" || FAULT == "stuck_at_1";
  localparam bit STUCK_ONE = FAULT == "stuck_at_1";
  localparam bit NO_RISE   = FAULT == "no_rise";
  localparam bit NO_FALL   = FAULT == "no_fall";
  localparam bit COUPLING  = FAULT == "coupling_rise_one";
  localparam bit PORT_B    = FAULT == "port_b_read_one";
  localparam bit CELL      = STUCK || NO_RISE || NO_FALL || COUPLING;

  localparam logic [7:0] MASK = 8'b1 << BIT;

  logic [7:0] a_model_dout;
  logic [7:0] b_model_dout;

  sq_dpram32x8 macro (
    .A_CLK, .A_EN, .A_WE, .A_ADDR, .A_DIN, .A_DOUT(a_model_dout),
    .B_CLK, .B_EN, .B_WE, .B_ADDR, .B_DIN, .B_DOUT(b_model_dout)
  );

  initial
    if (FAULT != "none" && !CELL && !PORT_B)
      $fatal(1, "sq_memory_faults: unknown fault %s", FAULT);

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
  endtask

  always @(posedge A_CLK)
    if (A_EN && A_WE)
      write_cell(A_ADDR, A_DIN);

  always @(posedge B_CLK)
    if (B_EN && B_WE)
      write_cell(B_ADDR, B_DIN);

  // READ PATH OVERRIDE
  logic a_override = 1'b0;
  logic b_override = 1'b0;
  logic a_value;
  logic b_value;

  always @(posedge A_CLK)
    if (A_EN && !A_WE) begin
      a_override <= CELL && A_ADDR == ADDRESS;
      a_value    <= STUCK ? STUCK_ONE : victim;
    end

  always @(posedge B_CLK)
    if (B_EN && !B_WE) begin
      b_override <= (CELL || PORT_B) && B_ADDR == ADDRESS;
      b_value    <= STUCK ? STUCK_ONE : PORT_B ? 1'b1 : victim;
    end

  assign A_DOUT = a_override ? (a_model_dout & ~MASK) | ({8{a_value}} & MASK) : a_model_dout;
  assign B_DOUT = b_override ? (b_model_dout & ~MASK) | ({8{b_value}} & MASK) : b_model_dout;

endmodule
