// Runs a cycle table of the pattern's form on the macro model and times its reads.
`timescale 1ns/1ps

module model_tb;
  import sq_stats_pkg::*;

  parameter real A_CLOCK_TO_WORDLINE_NS   = 0.93;
  parameter real A_WINDOW_NS              = 0.21;
  parameter real A_SHARED_WINDOW_NS       = 0.26;
  parameter real A_ISOLATION_TO_SAE_NS    = 0.25;
  parameter real A_SAE_TO_DOUT_RISE_NS    = 0.23;
  parameter real A_SAE_TO_DOUT_FALL_NS    = 0.35;
  parameter real A_SLOPE_MV_PER_NS        = 1100.0;
  parameter real A_SHARED_SLOPE_MV_PER_NS = 900.0;
  parameter real A_MARGIN_SLOPE_MV_PER_NS = 900.0;
  parameter real A_MARGIN_WINDOW_NS       = 0.26;
  parameter real A_SLOPE_SPREAD           = 0.05;
  parameter real A_WINDOW_SPREAD          = 0.04;
  parameter real A_OFFSET_MEAN_MV         = 0.0;
  parameter real A_OFFSET_SIGMA_MV        = 4.0;
  parameter real B_CLOCK_TO_WORDLINE_NS   = 0.93;
  parameter real B_WINDOW_NS              = 0.21;
  parameter real B_SHARED_WINDOW_NS       = 0.26;
  parameter real B_ISOLATION_TO_SAE_NS    = 0.25;
  parameter real B_SAE_TO_DOUT_RISE_NS    = 0.23;
  parameter real B_SAE_TO_DOUT_FALL_NS    = 0.35;
  parameter real B_SLOPE_MV_PER_NS        = 1100.0;
  parameter real B_SHARED_SLOPE_MV_PER_NS = 900.0;
  parameter real B_MARGIN_SLOPE_MV_PER_NS = 900.0;
  parameter real B_MARGIN_WINDOW_NS       = 0.26;
  parameter real B_SLOPE_SPREAD           = 0.05;
  parameter real B_WINDOW_SPREAD          = 0.04;
  parameter real B_OFFSET_MEAN_MV         = 0.0;
  parameter real B_OFFSET_SIGMA_MV        = 4.0;

  // The pattern deck's clock: first edge at 70 ns, 20 ns period
  localparam real FIRST_EDGE_NS = 70.0;
  localparam real PERIOD_NS     = 20.0;
  localparam int  MAX_CYCLES    = 64;

  logic       clock_a = 0, clock_b = 0;
  logic       enable_a = 0, enable_b = 0;
  logic       write_a = 0, write_b = 0;
  logic [4:0] address_a = 0, address_b = 0;
  logic [7:0] data_a = 0, data_b = 0;
  logic [7:0] dout_a, dout_b;

  sq_dpram32x8 #(
    .A_CLOCK_TO_WORDLINE_NS(A_CLOCK_TO_WORDLINE_NS), .A_WINDOW_NS(A_WINDOW_NS),
    .A_SHARED_WINDOW_NS(A_SHARED_WINDOW_NS), .A_ISOLATION_TO_SAE_NS(A_ISOLATION_TO_SAE_NS),
    .A_SAE_TO_DOUT_RISE_NS(A_SAE_TO_DOUT_RISE_NS),
    .A_SAE_TO_DOUT_FALL_NS(A_SAE_TO_DOUT_FALL_NS), .A_SLOPE_MV_PER_NS(A_SLOPE_MV_PER_NS),
    .A_SHARED_SLOPE_MV_PER_NS(A_SHARED_SLOPE_MV_PER_NS),
    .A_MARGIN_SLOPE_MV_PER_NS(A_MARGIN_SLOPE_MV_PER_NS), .A_MARGIN_WINDOW_NS(A_MARGIN_WINDOW_NS),
    .A_SLOPE_SPREAD(A_SLOPE_SPREAD),
    .A_WINDOW_SPREAD(A_WINDOW_SPREAD), .A_OFFSET_MEAN_MV(A_OFFSET_MEAN_MV),
    .A_OFFSET_SIGMA_MV(A_OFFSET_SIGMA_MV),
    .B_CLOCK_TO_WORDLINE_NS(B_CLOCK_TO_WORDLINE_NS), .B_WINDOW_NS(B_WINDOW_NS),
    .B_SHARED_WINDOW_NS(B_SHARED_WINDOW_NS), .B_ISOLATION_TO_SAE_NS(B_ISOLATION_TO_SAE_NS),
    .B_SAE_TO_DOUT_RISE_NS(B_SAE_TO_DOUT_RISE_NS),
    .B_SAE_TO_DOUT_FALL_NS(B_SAE_TO_DOUT_FALL_NS), .B_SLOPE_MV_PER_NS(B_SLOPE_MV_PER_NS),
    .B_SHARED_SLOPE_MV_PER_NS(B_SHARED_SLOPE_MV_PER_NS),
    .B_MARGIN_SLOPE_MV_PER_NS(B_MARGIN_SLOPE_MV_PER_NS), .B_MARGIN_WINDOW_NS(B_MARGIN_WINDOW_NS),
    .B_SLOPE_SPREAD(B_SLOPE_SPREAD),
    .B_WINDOW_SPREAD(B_WINDOW_SPREAD), .B_OFFSET_MEAN_MV(B_OFFSET_MEAN_MV),
    .B_OFFSET_SIGMA_MV(B_OFFSET_SIGMA_MV)
  ) dut (
    .A_CLK(clock_a), .A_EN(enable_a), .A_WE(write_a), .A_ADDR(address_a), .A_DIN(data_a), .A_DOUT(dout_a),
    .B_CLK(clock_b), .B_EN(enable_b), .B_WE(write_b), .B_ADDR(address_b), .B_DIN(data_b), .B_DOUT(dout_b)
  );

  // CYCLE TABLE
  string path;
  int    cycles;
  string operation[2][MAX_CYCLES];

  task automatic fail(input string what);
    $display("model_tb: error: %s", what);
    $fatal(0, "no figures printed");
  endtask

  task automatic read_table();
    int    file;
    int    count;
    int    index;
    real   period;
    string key;
    string first;
    string second;
    string flags;

    file = $fopen(path, "r");
    if (file == 0)
      fail({path, ": cannot open"});
    if ($fscanf(file, "%s %d\n", key, count) != 2 || key != "squent-pattern" || count != 1)
      fail({path, " line 1: expected 'squent-pattern 1'"});
    if ($fscanf(file, "%s %f\n", key, period) != 2 || key != "period_ns" || period != PERIOD_NS)
      fail({path, " line 2: expected period_ns 20"});
    if ($fscanf(file, "%s %d\n", key, cycles) != 2 || key != "cycles" || cycles < 1 || cycles > MAX_CYCLES)
      fail({path, " line 3: expected a cycle count"});
    for (int k = 0; k < cycles; k++) begin
      if ($fscanf(file, "%d %s %s %s\n", index, first, second, flags) != 4 || index != k + 1)
        fail($sformatf("%s: cycle %0d is missing or out of order", path, k + 1));
      operation[0][k] = first;
      operation[1][k] = second;
    end
    $fclose(file);
  endtask

  // One field: '-', 'Rn' or 'Wn=hh'
  task automatic decode(input string field, output logic enable, output logic write,
                        output logic [4:0] address, output logic [7:0] data);
    int number;
    int value;

    enable = 0;
    write = 0;
    address = 0;
    data = 0;
    if (field == "-")
      return;
    if (field[0] == "R" && $sscanf(field.substr(1, field.len() - 1), "%d", number) == 1) begin
      enable = 1;
      address = number;
    end else if (field[0] == "W" && $sscanf(field.substr(1, field.len() - 1), "%d=%h", number, value) == 2) begin
      enable = 1;
      write = 1;
      address = number;
      data = value;
    end else begin
      fail({"operation '", field, "' not understood"});
    end
    if (number < 0 || number > 31)
      fail({"address out of range in '", field, "'"});
  endtask

  // STIMULUS
  // Inputs change half a period before their edge, as in the pattern deck.
  initial begin
    if (!$value$plusargs("table=%s", path))
      fail("no +table given");
    read_table();
    for (int k = 0; k < cycles; k++) begin
      #(FIRST_EDGE_NS + k * PERIOD_NS - PERIOD_NS / 2 - $realtime);
      decode(operation[0][k], enable_a, write_a, address_a, data_a);
      decode(operation[1][k], enable_b, write_b, address_b, data_b);
      #(PERIOD_NS / 2);
      clock_a = 1;
      clock_b = 1;
      #(PERIOD_NS / 2);
      clock_a = 0;
      clock_b = 0;
    end
    #(PERIOD_NS);
    report();
    $finish;
  end

  // ACCESS TIMES
  // A read is timed when it follows a read of a different word on its port,
  // from its edge to the last DOUT change within the cycle, as the pattern
  // checker times changing bits only.
  realtime edge_time[2];
  realtime last_change[2];
  logic [7:0] previous[2];
  bit      timed[2];
  real     worst[2] = '{-1.0, -1.0};
  bit      any_read[2] = '{0, 0};

  always @(posedge clock_a) start_read(0, enable_a && !write_a, dout_a);
  always @(posedge clock_b) start_read(1, enable_b && !write_b, dout_b);
  always @(dout_a) last_change[0] = $realtime;
  always @(dout_b) last_change[1] = $realtime;

  task automatic start_read(input int p, input bit reading, input logic [7:0] held);
    finish_read(p);
    timed[p] = reading && any_read[p];
    previous[p] = held;
    edge_time[p] = $realtime;
    if (reading)
      any_read[p] = 1;
  endtask

  task automatic finish_read(input int p);
    logic [7:0] now;

    if (!timed[p])
      return;
    now = (p == 0) ? dout_a : dout_b;
    if (now === previous[p])
      return;
    if ($isunknown(now))
      fail($sformatf("port %s read X", p ? "B" : "A"));
    if (last_change[p] - edge_time[p] > worst[p])
      worst[p] = last_change[p] - edge_time[p];
  endtask

  task automatic report();
    finish_read(0);
    finish_read(1);
    if (worst[0] < 0.0 || worst[1] < 0.0)
      fail("a port has no timed read");
    $display("model_access_a_ns = %.6f", worst[0]);
    $display("model_access_b_ns = %.6f", worst[1]);
    $display("z = %.6f", dut.z);
    $display("p_fail = %.6g", dut.p_fail_bit);
    $display("yield = %.12f", dut.array_yield_fraction);
  endtask

endmodule
