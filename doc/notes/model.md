# Timed model and its bench

## Design

model/sq_dpram32x8.sv is a timed real-number model with the macro's ports. A read on a port runs through four delays and one margin:

- clock to wordline, from the clock pin to the selected wordline at half supply;
- the window t, from the wordline to the selected isolation line at half supply, with the port alone or with both replica wordlines high;
- isolation to SAE;
- SAE to DOUT, taken separately for a rising and a falling DOUT bit;
- dV = r t at the amplifier, with r the bitline slope that the amplifier sees.

The access of a read is the sum of the four delays. A read whose dV does not exceed the amplifier's mean offset returns X. The read margin is judged on a row read by both ports at once, where the cell and the replica cell both share their pull-down: dV has mean mu_r mu_t and variance mu_r^2 sigma_t^2 + mu_t^2 sigma_r^2 + sigma_r^2 sigma_t^2, and with the amplifier offset this gives z, P_FAIL = 0.5 erfc(z/sqrt(2)) and the yield (1 - P_FAIL)^256 of the 256 bits, all from model/sq_stats_pkg.sv. A read of one address on one port that overlaps a write of it on the other returns X, two overlapping writes of one address store X, and a write leaves DOUT as it was.

## Block runs

benches/model_bench.py runs three decks at each corner, through signoff's corner header, one ngspice process each:

| Deck | Contents | Gives |
|---|---|---|
| slice (benches/model_slice.sp) | Both ports' sq_ctrl, predecoders and 16 wordline drivers, column 0 of the array with its 16 cells, the replica column, one amplifier and DOUT latch a port, the extracted wire loads of column 0 and the replica, and the gates of the other columns and amplifiers as loads | the four delays a port, the window alone and beside the other port, r with the port alone and with both ports on one row |
| spread (scripts/zscore_deck.py, 6 copies) | The zscore deck's copies of cell current, window and amplifier offset, with the mismatch models of the corner | sigma over mean of r and t, the offset's mean and sigma |
| read (benches/model_read.sp) | The whole macro with the extracted array, the pattern bench's drivers and loads, five cycles | the transistors' clock-to-DOUT, worse bit, each port |

The slice reads row 1 on both ports (the shared slope), then port A alone, then both ports on different rows (the shared window), then port B alone. The macro read does the same after a write of 0x00 and 0xFF, so every bit of each timed read changes. The model runs that cycle table in Icarus (benches/model_tb.sv) and prints each port's worst access, z, P_FAIL and yield. access_error_pct is the larger of the two ports' errors against the transistors.

The sigmas are relative because the slice and the zscore copies define the window differently. The slice's window starts at the row's wordline, the copies' at the replica wordline less the read-pass lag. We take the means from the slice, which is the read that the access is built from, and the spreads from the copies.

## Findings

- The DOUT latch switches about 110 ps later for a falling bit than for a rising one at tt (348 against 226 ps) and about 300 ps later at ss_cold, because a falling DOUT needs both NANDs of the latch. One SAE-to-DOUT delay would have put the model 3% off at tt. The model has a delay for each edge.
- In its first form the model chose the window at the clock edge. With aligned clocks the port whose always block ran first did not yet see the other port's read and took the window of a port alone, 0.2 ns short in the test case. The model now decides the window when the row opens, so a read on the other port that starts up to one wordline delay later is counted. tests/test_model_bench.py holds the case.

- The first run of the bench stopped after its decks had run, because the slice's waveforms were read with the pattern checker's list of nodes, which the slice does not save. The wave reader now takes the list of nodes that each deck saves.

## Results

Hand runs of `signoff sim signoff/squent.toml model` on the extracted array, one corner each, before the CI run:

| Corner | Transistors, port A / B (ns) | Model, port A / B (ns) | Error (%) | Model z |
|---|---|---|---|---|
| tt | 1.853 / 1.853 | 1.859 / 1.858 | 0.3 | 19.4 |
| ss_cold | 5.960 / 5.969 | 5.968 / 6.003 | 0.57 | 8.79 |
| ss_hot | 4.916 / 4.929 | 4.924 / 4.931 | 0.16 | 11.9 |
| ff_cold | 1.228 / 1.227 | 1.230 / 1.231 | 0.35 | 20.5 |
| ff_hot | 1.362 / 1.357 | 1.365 / 1.362 | 0.35 | 23.7 |

With the planted fault sense_latch_pair_minimum applied to a copy (the latch pair at the kit's minimum size), a hand run at ss_cold gives an offset sigma of 37 mV on port A and 68 mV on port B from the spread copies, and the model's z falls from 8.79 to 2.38, P_FAIL to 8.7e-3 and the yield of 256 bits to 0.106. Its access error stays at 0.44%.

The model's z is higher than the zscore bench's because its mean dV comes from the slice, whose same-row read gives 166 mV at ss_cold where the zscore copies' mean is 133 to 162 mV. The zscore bench's read_z stays the figure that the specification's row judges. The CPU time is about 6.7 core-minutes a corner, 4.2 minutes of wall time with the three decks at once.
