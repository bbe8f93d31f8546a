// Timed real-number model of the Squent 32x8 true dual-port SRAM macro.
`timescale 1ns/1ps

module sq_dpram32x8 #(
  // READ PATH OF PORT A
  parameter real A_CLOCK_TO_WORDLINE_NS = 0.93,
  parameter real A_WINDOW_NS            = 0.21,   // wordline to isolation, this port alone
  parameter real A_SHARED_WINDOW_NS     = 0.26,   // both ports' replica wordlines high
  parameter real A_ISOLATION_TO_SAE_NS  = 0.25,
  parameter real A_SAE_TO_DOUT_RISE_NS  = 0.23,
  parameter real A_SAE_TO_DOUT_FALL_NS  = 0.35,   // the DOUT latch resets through both NANDs
  parameter real A_SLOPE_MV_PER_NS      = 1100.0, // this port alone on the row
  parameter real A_SHARED_SLOPE_MV_PER_NS = 900.0, // both ports on the row
  parameter real A_MARGIN_SLOPE_MV_PER_NS = 900.0, // mean r of the zscore copies, both ports on the row
  parameter real A_MARGIN_WINDOW_NS     = 0.26,   // mean t of the zscore copies, less the read column's lag
  parameter real A_SLOPE_SPREAD         = 0.05,   // sigma over mean of r
  parameter real A_WINDOW_SPREAD        = 0.04,   // sigma over mean of t
  parameter real A_OFFSET_MEAN_MV       = 0.0,
  parameter real A_OFFSET_SIGMA_MV      = 4.0,

  // READ PATH OF PORT B
  parameter real B_CLOCK_TO_WORDLINE_NS = 0.93,
  parameter real B_WINDOW_NS            = 0.21,
  parameter real B_SHARED_WINDOW_NS     = 0.26,
  parameter real B_ISOLATION_TO_SAE_NS  = 0.25,
  parameter real B_SAE_TO_DOUT_RISE_NS  = 0.23,
  parameter real B_SAE_TO_DOUT_FALL_NS  = 0.35,   // the DOUT latch resets through both NANDs
  parameter real B_SLOPE_MV_PER_NS      = 1100.0,
  parameter real B_SHARED_SLOPE_MV_PER_NS = 900.0,
  parameter real B_MARGIN_SLOPE_MV_PER_NS = 900.0,
  parameter real B_MARGIN_WINDOW_NS     = 0.26,
  parameter real B_SLOPE_SPREAD         = 0.05,
  parameter real B_WINDOW_SPREAD        = 0.04,
  parameter real B_OFFSET_MEAN_MV       = 0.0,
  parameter real B_OFFSET_SIGMA_MV      = 4.0
) (
  input  logic       A_CLK,
  input  logic       A_EN,
  input  logic       A_WE,
  input  logic [4:0] A_ADDR,
  input  logic [7:0] A_DIN,
  output logic [7:0] A_DOUT,
  input  logic       B_CLK,
  input  logic       B_EN,
  input  logic       B_WE,
  input  logic [4:0] B_ADDR,
  input  logic [7:0] B_DIN,
  output logic [7:0] B_DOUT
);
  import sq_stats_pkg::*;

  localparam int A = 0;
  localparam int B = 1;

  // PARAMETERS BY PORT
  real clock_to_wordline[2];
  real window[2];
  real shared_window[2];
  real isolation_to_sae[2];
  real sae_to_dout_rise[2];
  real sae_to_dout_fall[2];
  real slope[2];
  real shared_slope[2];
  real margin_slope[2];
  real margin_window[2];
  real slope_spread[2];
  real window_spread[2];
  real offset_mean[2];
  real offset_sigma[2];

  initial begin
    clock_to_wordline = '{A_CLOCK_TO_WORDLINE_NS, B_CLOCK_TO_WORDLINE_NS};
    window            = '{A_WINDOW_NS, B_WINDOW_NS};
    shared_window     = '{A_SHARED_WINDOW_NS, B_SHARED_WINDOW_NS};
    isolation_to_sae  = '{A_ISOLATION_TO_SAE_NS, B_ISOLATION_TO_SAE_NS};
    sae_to_dout_rise  = '{A_SAE_TO_DOUT_RISE_NS, B_SAE_TO_DOUT_RISE_NS};
    sae_to_dout_fall  = '{A_SAE_TO_DOUT_FALL_NS, B_SAE_TO_DOUT_FALL_NS};
    slope             = '{A_SLOPE_MV_PER_NS, B_SLOPE_MV_PER_NS};
    shared_slope      = '{A_SHARED_SLOPE_MV_PER_NS, B_SHARED_SLOPE_MV_PER_NS};
    margin_slope      = '{A_MARGIN_SLOPE_MV_PER_NS, B_MARGIN_SLOPE_MV_PER_NS};
    margin_window     = '{A_MARGIN_WINDOW_NS, B_MARGIN_WINDOW_NS};
    slope_spread      = '{A_SLOPE_SPREAD, B_SLOPE_SPREAD};
    window_spread     = '{A_WINDOW_SPREAD, B_WINDOW_SPREAD};
    offset_mean       = '{A_OFFSET_MEAN_MV, B_OFFSET_MEAN_MV};
    offset_sigma      = '{A_OFFSET_SIGMA_MV, B_OFFSET_SIGMA_MV};
  end

  // READ MARGIN
  // Judged on a row read by both ports at once, where both the cell and the
  // replica share their pull-downs. dV = r t with independent r and t. The
  // means and spreads of r and t are the zscore bench's, so the model's z
  // and the bench's read_z share one definition.
  real dv_mean_mv[2];
  real dv_sigma_mv[2];
  real z_port[2];
  real z;
  real p_fail_bit;
  real array_yield_fraction;

  task automatic margins();
    for (int p = 0; p < 2; p++) begin
      real mu_r, mu_t;
      mu_r = margin_slope[p];
      mu_t = margin_window[p];
      dv_mean_mv[p]  = dv_mean(mu_r, mu_t);
      dv_sigma_mv[p] = $sqrt(dv_variance(mu_r, slope_spread[p] * mu_r, mu_t, window_spread[p] * mu_t));
      z_port[p]      = zscore(dv_mean_mv[p], dv_sigma_mv[p], offset_mean[p], offset_sigma[p]);
    end
    z = (z_port[A] < z_port[B]) ? z_port[A] : z_port[B];
    p_fail_bit = p_fail(z);
    array_yield_fraction = array_yield(p_fail_bit, ARRAY_BITS);
  endtask

  initial begin
    #0 margins();
  end

  // ARRAY
  logic [7:0] memory [0:31];

  initial
    for (int i = 0; i < 32; i++)
      memory[i] = 'x;

  // ACCESS RECORDS
  // Each port's latest access: the time of its edge, the time its row
  // closes, its address and whether it writes. A row stays open from the
  // edge to SAE in a read, and about as long in a write, whose wordline is
  // held past the replica trip.
  realtime start_time[2];
  realtime end_time[2];
  logic [4:0] address[2];
  logic writing[2];
  logic reading[2];

  initial
    for (int p = 0; p < 2; p++) begin
      start_time[p] = -1.0e9;
      end_time[p]   = -1.0e9;
      address[p]    = '0;
      writing[p]    = 1'b0;
      reading[p]    = 1'b0;
    end

  function automatic bit overlaps(input int p, input int q);
    return start_time[q] < end_time[p] && end_time[q] > start_time[p];
  endfunction

  // The replica cells carry both ports' current whenever both replica
  // wordlines are high, so any read on the other port that starts within
  // this port's window lengthens it. Both ports on one row also share each
  // cell's pull-down, which lowers r.
  function automatic bit replica_shared(input int p, input realtime at);
    int q;
    q = 1 - p;
    return reading[q] && at - start_time[q] < window[q] + clock_to_wordline[q]
                      && start_time[q] - at < clock_to_wordline[p];
  endfunction

  // PORT ACCESS
  // A read opens the row at clock to wordline, senses when the window t
  // ends, fires SAE after the isolation, and each DOUT bit follows SAE by
  // its latch's rise or fall time.
  task automatic access(input int p, input logic enable, input logic write,
                        input logic [4:0] addr, input logic [7:0] data);
    int q;
    realtime now;
    bit shared;
    bit same_row;
    real t;
    real r;
    real dv;
    realtime sae;
    realtime first;
    realtime second;
    logic [7:0] held;
    logic [7:0] word;
    logic [7:0] rising;

    q = 1 - p;
    now = $realtime;
    if (!enable)
      return;

    start_time[p] = now;
    end_time[p]   = now + clock_to_wordline[p] + shared_window[p] + isolation_to_sae[p];
    address[p]    = addr;
    writing[p]    = write;
    reading[p]    = !write;

    // The window is decided once the row opens, so a read on the other
    // port that started up to a wordline delay later is seen too.
    #(clock_to_wordline[p]);
    shared   = replica_shared(p, now);
    same_row = shared && address[q][4:1] == addr[4:1];
    t  = shared ? shared_window[p] : window[p];
    r  = same_row ? shared_slope[p] : slope[p];
    dv = r * t;
    sae = t + isolation_to_sae[p];
    end_time[p] = now + clock_to_wordline[p] + sae;

    if (write) begin
      #(sae);
      if (writing[q] && address[q] == addr && overlaps(p, q))
        memory[addr] = 'x;
      else
        memory[addr] = data;
      return;
    end

    #(sae);
    word = memory[addr];
    if (writing[q] && address[q] == addr && overlaps(p, q))
      word = 'x;
    if (dv <= ((offset_mean[p] < 0.0) ? -offset_mean[p] : offset_mean[p]))
      word = 'x;

    // DOUT EDGES
    held = (p == A) ? A_DOUT : B_DOUT;
    rising = word & ~held;
    first  = (sae_to_dout_rise[p] < sae_to_dout_fall[p]) ? sae_to_dout_rise[p] : sae_to_dout_fall[p];
    second = (sae_to_dout_rise[p] < sae_to_dout_fall[p]) ? sae_to_dout_fall[p] : sae_to_dout_rise[p];
    #(first);
    if (sae_to_dout_rise[p] <= sae_to_dout_fall[p])
      drive(p, (held & ~rising) | (word & rising));
    else
      drive(p, (held & rising) | (word & ~rising));
    #(second - first);
    drive(p, word);
  endtask

  task automatic drive(input int p, input logic [7:0] value);
    if (p == A)
      A_DOUT = value;
    else
      B_DOUT = value;
  endtask

  initial begin
    A_DOUT = 'x;
    B_DOUT = 'x;
  end

  always @(posedge A_CLK) access(A, A_EN, A_WE, A_ADDR, A_DIN);
  always @(posedge B_CLK) access(B, B_EN, B_WE, B_ADDR, B_DIN);

endmodule
