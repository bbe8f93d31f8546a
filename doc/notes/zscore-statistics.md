# Read z-score statistics

## Design

The zscore bench writes one record per Monte Carlo copy with the read current, sensing window and sense amplifier offset of both ports. The post program reads that file, takes the sample mean and the sample standard deviation (n - 1) of each quantity per port, and hands them to the statistics package that the macro model also imports.

For each port we form r = I/C_bl, with each port's C_bl and read-pass lag taken from the bench's nominal read column, a transistor read with every draw of mismatch turned off, and written at the head of the file (version 3), and treat dV = r t, where t is the window less the lag, as the product of two independent normal variables, following Dynamic Read VMIN and Yield Estimation for Nanoscale SRAMs, section IV.A:

- mean of dV is mu_r mu_t
- variance of dV is mu_r^2 sigma_t^2 + mu_t^2 sigma_r^2 + sigma_r^2 sigma_t^2
- z is (mu_dV - |mu_Vos|) / sqrt(sigma_dV^2 + sigma_Vos^2)
- P_FAIL is 0.5 erfc(z / sqrt(2)) and the yield is (1 - P_FAIL)^256

The reported z is the smaller of the two ports, and P_FAIL and the yield are those of that port. The means of r and t are those of the copies, whose spreads also give sigma_r and sigma_t, so the read column's own draw no longer enters the mean.

The macro model takes the same figures. Its bench runs the zscore bench's decks at the corner with the same seed and the same post program, and hands r_mean, t_mean_ns and the spreads and offset moments of each port to the model, which forms z with the same functions of model/sq_stats_pkg.sv.

## Figures

| Figure | Unit | Meaning |
|---|---|---|
| z | | Worse port's z-score |
| z_a, z_b | | Each port's z-score |
| dv_mean_mv_a, dv_mean_mv_b | mV | Mean differential at the amplifier nodes when the read pass turns off |
| dv_sigma_mv_a, dv_sigma_mv_b | mV | Its standard deviation |
| column_dv_mv_a, column_dv_mv_b | mV | The nominal read column's differential at SAE, a transistor run in the bench's column deck |
| dv_ratio_a, dv_ratio_b | | dv_mean_mv over column_dv_mv |
| vos_mean_mv_a, vos_mean_mv_b | mV | Mean sense amplifier offset, signed |
| vos_sigma_mv_a, vos_sigma_mv_b | mV | Its standard deviation |
| p_fail | | Read failure probability of one bit, worse port |
| yield_pct | % | Probability that all 256 bits read correctly |

## Numerical choices

We compute erfc from the series of Abramowitz and Stegun, Handbook of Mathematical Functions, equation 7.1.6 below 2 and from the continued fraction of equation 7.1.14 above it. Both loops run a fixed number of terms, and the relative error stays below 2e-13 from 0 to 8. The yield uses exp(256 ln(1 - p)) with a series for ln(1 - p) at small p, because rounding 1 - p loses about half the digits of a P_FAIL near 1e-9.

## Input checks

A bad file ends the program with a line of the form `zscore_post: error: FILE line N: reason` and a non-zero exit status, and no figure is printed. The reader rejects a wrong magic or version, a missing or extra field, a field that is not a decimal number (ngspice suffixes such as 33u included), an index out of order, fewer or more records than the copies line gives, and a capacitance, current or window that is not positive. Blank lines are accepted only after the last record. A file whose copies are all equal on one port is rejected as well, because it means the mismatch models were not loaded.

## Hazards met

- Verilog string literals have no \r escape. Icarus reads "\r" as the letter r without a warning, so a tokenizer that listed it as a blank split "squent-zscore-mc" in two. The blank characters are now compared as byte values.
- Icarus 12 cannot pass a string to $fgets, so the line is read into a 4096-byte reg and converted. A line that fills the buffer without its newline is rejected.
- $fatal in Icarus 13 and 12 makes vvp exit with status 1, while $finish exits with 0. The program relies on $fatal for every error.
- pytest.approx adds an absolute tolerance of 1e-12 by default, which passes any tail value such as erfc(7) or 1 - yield near 2.6e-7. The tests set the absolute tolerance to zero, and with it the test at P_FAIL = 1e-9 catches a plain ln(1 - p).
