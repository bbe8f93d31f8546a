`timescale 1ns/1ps

module sq_bist_case #(
  parameter             FAULT          = "none",
  parameter logic [4:0] ADDRESS        = 5'd0,
  parameter int         BIT            = 0,
  parameter logic [4:0] AGGRESSOR      = 5'd0,
  parameter int         AGGRESSOR_BIT  = 0,
  parameter bit         EXPECT_FAIL    = 1'b0,
  parameter bit         EXPECT_PORT    = 1'b0,
  parameter logic [4:0] EXPECT_ADDRESS = 5'd0,
  parameter logic [7:0] EXPECT_DATA    = 8'h00,
  parameter int         EXPECT_CYCLES  = -1
) (
  input logic clk,
  input logic rst_n,
  input logic start
);

  logic       done, fail, fail_port;
  logic [4:0] fail_address;
  logic [7:0] fail_data;
  logic       a_en, a_we, b_en, b_we;
  logic [4:0] a_addr, b_addr;
  logic [7:0] a_din, b_din, a_dout, b_dout;

  sq_bist bist (
    .clk, .rst_n, .start,
    .done, .fail, .fail_port, .fail_address, .fail_data,
    .a_en, .a_we, .a_addr, .a_din, .a_dout,
    .b_en, .b_we, .b_addr, .b_din, .b_dout
  );

  sq_memory_faults #(
    .FAULT(FAULT), .ADDRESS(ADDRESS), .BIT(BIT), .AGGRESSOR(AGGRESSOR),
    .AGGRESSOR_BIT(AGGRESSOR_BIT)
  ) memory (
    .A_CLK(clk), .A_EN(a_en), .A_WE(a_we), .A_ADDR(a_addr), .A_DIN(a_din), .A_DOUT(a_dout),
    .B_CLK(clk), .B_EN(b_en), .B_WE(b_we), .B_ADDR(b_addr), .B_DIN(b_din), .B_DOUT(b_dout)
  );

  // CYCLES FROM START TO DONE
  // Counts the edges after the one that takes start, up to the one that raises done.
  int  cycles;
  bit  running;
  bit  start_previous;

  always @(posedge clk) begin
    start_previous <= start;
    if (start && !start_previous && !running) begin
      running <= 1'b1;
      cycles  <= 0;
    end else if (running) begin
      if (done === 1'b1)
        running <= 1'b0;
      else
        cycles <= cycles + 1;
    end
  end

  // UNKNOWN OUTPUTS
  task automatic count_unknown(input string moment, inout int unknown);
    logic [12:0] flags;
    string       names [13];
    flags = {$isunknown(done), $isunknown(fail), $isunknown(fail_port),
             $isunknown(fail_address), $isunknown(fail_data),
             $isunknown(a_en), $isunknown(a_we), $isunknown(a_addr), $isunknown(a_din),
             $isunknown(b_en), $isunknown(b_we), $isunknown(b_addr), $isunknown(b_din)};
    names = '{"done", "fail", "fail_port", "fail_address", "fail_data",
              "a_en", "a_we", "a_addr", "a_din", "b_en", "b_we", "b_addr", "b_din"};
    for (int i = 0; i < 13; i++)
      if (flags[12 - i]) begin
        unknown++;
        $display("UNKNOWN %s: %s %s", FAULT, names[i], moment);
      end
  endtask

  // RESULT
  task automatic check(input string run, inout int failures);
    if (done !== 1'b1 || running) begin
      failures++;
      $display("MISS %s, %s: run did not end", FAULT, run);
      return;
    end
    if (fail !== EXPECT_FAIL) begin
      failures++;
      $display("MISS %s, %s: fail %b, expected %b", FAULT, run, fail, EXPECT_FAIL);
    end
    if (fail_port !== EXPECT_PORT) begin
      failures++;
      $display("MISS %s, %s: fail_port %b, expected %b", FAULT, run, fail_port, EXPECT_PORT);
    end
    if (fail_address !== EXPECT_ADDRESS) begin
      failures++;
      $display("MISS %s, %s: fail_address %0d, expected %0d", FAULT, run, fail_address,
               EXPECT_ADDRESS);
    end
    if (fail_data !== EXPECT_DATA) begin
      failures++;
      $display("MISS %s, %s: fail_data %h, expected %h", FAULT, run, fail_data, EXPECT_DATA);
    end
    if (EXPECT_CYCLES >= 0 && cycles != EXPECT_CYCLES) begin
      failures++;
      $display("MISS %s, %s: %0d cycles, expected %0d", FAULT, run, cycles, EXPECT_CYCLES);
    end
    $display("case %s, %s: done %b fail %b port %b address %0d data %h after %0d cycles",
             FAULT, run, done, fail, fail_port, fail_address, fail_data, cycles);
  endtask

endmodule


module sq_bist_tb;

  // Each of the four backgrounds takes March C- on port A and on port B, 10
  // cycles per word over 32 words each, then the two-port element, 10 cycles
  // per row over 16 rows. The accesses run one cycle each from the edge after
  // start, and done rises two edges after the last one, at its compare.
  localparam real PERIOD     = 20.0;
  localparam int  RUN_CYCLES = 4 * (2 * 10 * 32 + 10 * 16) + 2;
  localparam int  LIMIT      = 4000;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  int   failures;
  int   unknown_outputs;

  always #(PERIOD / 2) clk = ~clk;

  // CASES
  // Fault and expected end of each run. March C- with background 0x00 on
  // port A finds every cell fault, and the port B read fault only shows once
  // port B runs. A run without a miscompare leaves port, address and word at 0.
  //
  // | Case                   | Faulty cell              | fail | port | address | word read |
  // |------------------------|--------------------------|------|------|---------|-----------|
  // | none                   |                          | 0    | A    | 0       | 00        |
  // | stuck_at_0             | 9 bit 3                  | 1    | A    | 9       | F7        |
  // | stuck_at_1             | 22 bit 6                 | 1    | A    | 22      | 40        |
  // | no_rise                | 5 bit 7                  | 1    | A    | 5       | 7F        |
  // | no_fall                | 30 bit 0                 | 1    | A    | 30      | 01        |
  // | coupling_rise_one      | 12 bit 5, aggressor 20   | 1    | A    | 12      | 20        |
  // | port_b_read_one        | 17 bit 2                 | 1    | B    | 17      | 04        |
  // | word_coupling_rise_one | 14 bit 4, aggressor bit 3 | 1   | A    | 14      | BA        |
  // | read_disturb_two_port  | 6 bit 1                  | 1    | B    | 6       | 02        |
  // | write_b_read_a         | 25 bit 6                 | 1    | A    | 25      | BF        |
  //
  // The coupling fault is caught by the read of element 3, down(r0,w1), which
  // reaches the victim after the aggressor's write of 1 has set it. In an
  // ascending element the victim is read and written 1 before the aggressor
  // rises, so the forced 1 is never seen, with either background.
  //
  // The solid backgrounds write bits 3 and 4 of a word alike, so the word
  // coupling fault needs background 0x55. Element 1 of port A writes AA over
  // 55 at word 14, bit 3 rises and sets bit 4, and element 2 reads BA.
  //
  // The last two faults need both ports in one cycle, so only the two-port
  // element of background 0x00 finds them. Step 0 of row 3 reads word 6 on
  // both ports and flips bit 1, which port B reads in step 1. In step 3 of
  // row 12, port B writes 00 to word 24 while port A reads FF from word 25,
  // and bit 6 of the read follows the write.
  sq_bist_case #(.FAULT("none"), .EXPECT_CYCLES(RUN_CYCLES))
    case_none (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("stuck_at_0"), .ADDRESS(5'd9), .BIT(3),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd9), .EXPECT_DATA(8'hF7))
    case_stuck_at_0 (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("stuck_at_1"), .ADDRESS(5'd22), .BIT(6),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd22), .EXPECT_DATA(8'h40))
    case_stuck_at_1 (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("no_rise"), .ADDRESS(5'd5), .BIT(7),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd5), .EXPECT_DATA(8'h7F))
    case_no_rise (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("no_fall"), .ADDRESS(5'd30), .BIT(0),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd30), .EXPECT_DATA(8'h01))
    case_no_fall (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("coupling_rise_one"), .ADDRESS(5'd12), .BIT(5), .AGGRESSOR(5'd20),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd12), .EXPECT_DATA(8'h20))
    case_coupling (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("port_b_read_one"), .ADDRESS(5'd17), .BIT(2),
                 .EXPECT_FAIL(1), .EXPECT_PORT(1), .EXPECT_ADDRESS(5'd17), .EXPECT_DATA(8'h04))
    case_port_b (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("word_coupling_rise_one"), .ADDRESS(5'd14), .BIT(4), .AGGRESSOR_BIT(3),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd14), .EXPECT_DATA(8'hBA))
    case_word_coupling (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("read_disturb_two_port"), .ADDRESS(5'd6), .BIT(1),
                 .EXPECT_FAIL(1), .EXPECT_PORT(1), .EXPECT_ADDRESS(5'd6), .EXPECT_DATA(8'h02))
    case_read_disturb (.clk, .rst_n, .start);

  sq_bist_case #(.FAULT("write_b_read_a"), .ADDRESS(5'd25), .BIT(6),
                 .EXPECT_FAIL(1), .EXPECT_PORT(0), .EXPECT_ADDRESS(5'd25), .EXPECT_DATA(8'hBF))
    case_write_read (.clk, .rst_n, .start);

  // SEQUENCE
  task automatic count_unknown(input string moment);
    case_none.count_unknown(moment, unknown_outputs);
    case_stuck_at_0.count_unknown(moment, unknown_outputs);
    case_stuck_at_1.count_unknown(moment, unknown_outputs);
    case_no_rise.count_unknown(moment, unknown_outputs);
    case_no_fall.count_unknown(moment, unknown_outputs);
    case_coupling.count_unknown(moment, unknown_outputs);
    case_port_b.count_unknown(moment, unknown_outputs);
    case_word_coupling.count_unknown(moment, unknown_outputs);
    case_read_disturb.count_unknown(moment, unknown_outputs);
    case_write_read.count_unknown(moment, unknown_outputs);
  endtask

  task automatic check(input string run);
    case_none.check(run, failures);
    case_stuck_at_0.check(run, failures);
    case_stuck_at_1.check(run, failures);
    case_no_rise.check(run, failures);
    case_no_fall.check(run, failures);
    case_coupling.check(run, failures);
    case_port_b.check(run, failures);
    case_word_coupling.check(run, failures);
    case_read_disturb.check(run, failures);
    case_write_read.check(run, failures);
  endtask

  function automatic bit all_done();
    return case_none.done === 1'b1 && case_stuck_at_0.done === 1'b1
        && case_stuck_at_1.done === 1'b1 && case_no_rise.done === 1'b1
        && case_no_fall.done === 1'b1 && case_coupling.done === 1'b1
        && case_port_b.done === 1'b1 && case_word_coupling.done === 1'b1
        && case_read_disturb.done === 1'b1 && case_write_read.done === 1'b1;
  endfunction

  function automatic bit any_done();
    return case_none.done !== 1'b0 || case_stuck_at_0.done !== 1'b0
        || case_stuck_at_1.done !== 1'b0 || case_no_rise.done !== 1'b0
        || case_no_fall.done !== 1'b0 || case_coupling.done !== 1'b0
        || case_port_b.done !== 1'b0 || case_word_coupling.done !== 1'b0
        || case_read_disturb.done !== 1'b0 || case_write_read.done !== 1'b0;
  endfunction

  // Start is driven away from the rising edge, and outputs are sampled away from it.
  task automatic run_once(input string run);
    int waited;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge clk);
    if (any_done()) begin
      failures++;
      $display("MISS %s: done still high after start", run);
    end
    waited = 0;
    while (!all_done() && waited < LIMIT) begin
      @(negedge clk);
      waited++;
    end
    if (!all_done()) begin
      failures++;
      $display("MISS %s: time-out after %0d cycles", run, LIMIT);
    end
    repeat (3) @(negedge clk);
    check(run);
  endtask

  initial begin
    failures        = 0;
    unknown_outputs = 0;
    start           = 1'b0;
    rst_n           = 1'b0;

    // RESET
    repeat (3) @(negedge clk);
    count_unknown("in reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count_unknown("after reset, before start");

    // RUNS
    // The second run checks that done falls on a new start and that each
    // case ends as before.
    run_once("first run");
    run_once("second run");

    // FIGURES
    // A fault-free run that did not end has no length, so it prints no
    // run_cycles and the run script stops.
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (case_none.done === 1'b1 && !case_none.running)
      $display("run_cycles = %0d", case_none.cycles);
    else
      $display("run_cycles not measured: the fault-free run did not end");
    $finish;
  end

endmodule
