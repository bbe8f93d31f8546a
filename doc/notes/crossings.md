# Crossings

The sign-off runs the five corners of the specification. Outside CI we also run the short block benches at the crossings where the n and p devices part. These are sf and fs at 0.9 V, -40 and 125 C, ff at 0.9 V and 125 C, and ss at 1.32 V and -40 C. ss_cold (0.9 V, -40 C) runs beside them as the reference at which the plan states its budgets. Unless a figure names another run, it comes from the final crossing run. Its column benches carry the extracted wire loads of column 0 and row 0 of sq_array with schematic cells and periphery, and the control and predecode wire loads of sq_port. The wordline driver bench carries the extracted load of row 0. The read noise margin and amplifier benches are schematic alone.

The figures come from these runs.

| Run | Command | Results |
|---|---|---|
| Crossings, final | `python3 scripts/crossings.py all` on the committed column decks with the 8 um sq_wldrv and the 0.15/0.20 um pull-ups of commit a6def55. The column benches carry the extracted loads of sq_array with schematic cells and periphery. | build/crossings/results_all.json |
| Five sigma, final | `python3 scripts/crossings.py five_sigma` on the same tree | build/crossings/results_five_sigma.json |
| Crossings, 0.13 um pull-ups | `python3 scripts/crossings.py all` with the 8 um sq_wldrv and the 0.15/0.13 um pull-ups of commit dd07915 | not kept in the repository |
| Offsets with mismatch | `python3 scripts/crossings.py offsets` | build/crossings/results_offsets.json |
| Crossings, extracted loads and 6 um driver | the same command with the 6 um sq_wldrv | not kept in the repository |
| Crossings, first loads and 6 um driver | `make crossings` with the first estimated wire loads of sq_port and sq_array_wires | not kept in the repository |
| Crossings, earliest | `make crossings` with the first loads, the 3 um sq_wldrv and a write pulse equal to the replica time | not kept in the repository |
| Tables | `python3 scripts/crossings.py summary --results FILE`, one `--results` for each file | printed |

`make crossings` types out the netlists and column decks, checks them against the committed copies and runs `python3 scripts/crossings.py all`. The final run holds the offset runs too, with the same figures as results_offsets.json. It was started before the five-sigma selection joined `all`, so the five-sigma runs come from their own run on the same tree. The offset runs and the block benches other than the write column gave the same figures with either pull-up, to within 1%, except the read noise margin.

## Write margin

### Bench

benches/write_column.sp is typed out by scripts/column_deck.py. It holds one column of 16 sq_cell8t on both ports' bitline pairs, with the extracted wire loads of column 0 of sq_array, and port A's sq_precharge, the 2:1 sq_colmux with the other half idle, sq_sense and sq_wdrv. Port A's control is the cycle path of sq_ctrl gate for gate in kit cells. It holds the busy flop, the enable delay and AND, the replica NAND3, sq_wldrv and sq_repcol, the trip inverter, the two delay cells and the o21ai that reset busy in a write, the write AND gates and their buffer, and the precharge and amplifier controls. The registers are replaced by bench drivers whose outputs stand still through the cycle. The wire loads come from scripts/extracted_loads.py, the extracted column 0, row 0 and replica column of the drawn array. Since the redraw each port's true and complement lines couple 0.65 and 0.81 fF and the replica bitline 0.56 fF to its replica wordline, where the first drawing had 8.5 and 8.3 fF. The five-sigma write of the current cell, 0.48/0.13 um access devices, is in doc/notes/cell-low-supply-sizing.md. The control lines carry sq_port's wire loads (11.76 fF across the columns, 12.26 fF on the predecode lines) and the gates of the other columns, lumped into one device each. The row decoder drives row 0 and the six rows that share its predecode lines. The other 15 cells of row 0 load both wordlines, and the two ports' wordlines of row 0 couple 9.4 fF.

Cell 0 holds q high and port A writes a 0 into it. Port B reads row 0 through the whole run. Its precharge is released at 0.8 ns and its wordline rises at 1.0 ns, so its bitlines float and the true one acts as a second pull-up on the node being written. Port B's replica stays off, so port A's replica runs alone and gives the shortest wordline pulse. The pulse comes from the replica and the delay cells at each crossing, so at sf, fs and ss it is the slow corner's own pulse.

Before the transient, a DC sweep forces both wordlines to VDD and port A's two lines from one source through resistors. Port B's lines sit at VDD on its precharge. The static write margin is the true line's voltage where q and qb cross.

| Figure | Meaning |
|---|---|
| flip_ns | From the later of the wordline rising and the true line falling, both at half VDD, to q crossing qb |
| overlap_ns | From that start to the earlier of the wordline falling and the write pass turning off |
| overlap_ratio | overlap_ns over three times flip_ns, at least 1 (Squent architecture, Read and write cycle) |
| write_margin_ns | Wordline fall less the flip, at least 0 |
| static_write_mv | Static write margin, above 0 |
| wl_pulse_ns | Wordline pulse at half VDD |
| precharge_restore_ns | Precharge on to the written line within 10 mV of VDD, at most 3 ns |

A write that never flips prints write_flipped = 0, an overlap ratio of 0 and a negative margin, and is counted as a miss.

### Nominal results

From the final run, schematic cells with the extracted loads of sq_array.

| Crossing | Flipped | flip_ns | overlap_ns | overlap_ratio | write_margin_ns | static_write_mv | wl_pulse_ns | replica_ns | wl_rise_ps | precharge_restore_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| sf, 0.9 V, -40 C | yes | 0.292 | 2.713 | 3.094 | 2.653 | 202.9 | 2.946 | 0.417 | 115.8 | 0.460 |
| sf, 0.9 V, 125 C | yes | 0.253 | 2.655 | 3.504 | 2.602 | 278.0 | 2.855 | 0.354 | 119.8 | 0.434 |
| fs, 0.9 V, -40 C | yes | 0.217 | 2.681 | 4.111 | 2.738 | 287.9 | 2.956 | 0.372 | 123.9 | 0.600 |
| fs, 0.9 V, 125 C | yes | 0.209 | 2.665 | 4.247 | 2.685 | 367.9 | 2.894 | 0.332 | 123.5 | 0.566 |
| ff, 0.9 V, 125 C | yes | 0.187 | 2.124 | 3.781 | 2.093 | 353.2 | 2.280 | 0.257 | 100.5 | 0.362 |
| ss, 1.32 V, -40 C | yes | 0.115 | 1.309 | 3.807 | 1.302 | 455.0 | 1.416 | 0.168 | 54.6 | 0.266 |
| ss_cold, reference | yes | 0.323 | 3.518 | 3.632 | 3.552 | 212.8 | 3.875 | 0.546 | 138.2 | 0.717 |

Every crossing writes with room. sf at -40 C is the weakest, since a slow access device writes there against a fast pull-up and port B's floating true line. Against the 0.13 um pull-ups the flip is 4 to 20% shorter and the static margin 10 to 40% larger at every crossing, while the pulse is unchanged.

### Mismatch

50 seeds (1 to 50) at each sf and fs crossing, with the kit's mismatch on every device of the bench, from the final run, schematic cells with the extracted loads of sq_array. Sigma is the sample standard deviation. The worst sample is the lowest, except for the flip time, where it is the longest.

| Crossing | Figure | Mean | Sigma | Worst (seed) | Mean, 5 sigma toward worse | Bound |
|---|---|---|---|---|---|---|
| sf, -40 C | write_margin_ns | 2.659 | 0.054 | 2.545 (3) | 2.387 | 0 |
| sf, -40 C | static_write_mv | 202.8 | 16.76 | 167.9 (45) | 119.0 | 0 |
| sf, -40 C | overlap_ratio | 3.088 | 0.373 | 2.410 (40) | 1.224 | 1 |
| sf, -40 C | flip_ns | 0.299 | 0.036 | 0.377 (4) | 0.477 | |
| sf, 125 C | write_margin_ns | 2.612 | 0.035 | 2.548 (3) | 2.436 | 0 |
| sf, 125 C | static_write_mv | 276.7 | 15.73 | 243.0 (45) | 198.1 | 0 |
| sf, 125 C | overlap_ratio | 3.551 | 0.282 | 2.984 (4) | 2.140 | 1 |
| sf, 125 C | flip_ns | 0.252 | 0.020 | 0.302 (4) | 0.351 | |
| fs, -40 C | write_margin_ns | 2.738 | 0.041 | 2.636 (37) | 2.535 | 0 |
| fs, -40 C | static_write_mv | 290.0 | 17.02 | 252.9 (45) | 204.9 | 0 |
| fs, -40 C | overlap_ratio | 4.102 | 0.386 | 3.338 (37) | 2.174 | 1 |
| fs, -40 C | flip_ns | 0.220 | 0.021 | 0.265 (40) | 0.323 | |
| fs, 125 C | write_margin_ns | 2.687 | 0.030 | 2.615 (37) | 2.536 | 0 |
| fs, 125 C | static_write_mv | 368.5 | 15.89 | 333.0 (45) | 289.1 | 0 |
| fs, 125 C | overlap_ratio | 4.237 | 0.310 | 3.650 (37) | 2.686 | 1 |
| fs, 125 C | flip_ns | 0.211 | 0.015 | 0.242 (30) | 0.288 | |

All 200 runs finished, every sample flipped in the transient and in the static sweep, and no sample has an overlap ratio below 1. Every figure holds its bound with the mean moved five sigma toward worse, the overlap ratio at sf, -40 C included (1.224). With the 0.13 um pull-ups that figure was 0.297. The wordline pulse varies little (sigma 26 to 41 ps on 2.86 to 2.96 ns).

### Five sigma on the access and pull-up devices

The architecture asks for the write overlap at sf, 0.9 V with 5 sigma on the access and pull-up devices. 50 seeds reach about 2.3 sigma, so the column "Mean, 5 sigma toward worse" above extrapolates a normal spread. `python3 scripts/crossings.py five_sigma` simulates the point instead. It takes the nominal sf, -40 C write deck and gives cell 0 a DC source in the gate of each access and pull-up device, each shifting that device's threshold. One sigma is the kit's threshold coefficient over the root of the device's area, 19.75 mV for an access device (0.30/0.13 um) and 12.70 mV for a 0.15/0.20 um pull-up. The script moves each device by one sigma alone, takes the change of the flip time, and shifts all six together along that gradient to a total of n sigma, so that a device whose weakening shortens the flip is made stronger. Only the threshold moves. The kit's mobility and size mismatch is left out.

| Device, weaker by one sigma | Flip time change, 0.13 um pull-ups (ps) | Flip time change, 0.20 um pull-ups (ps) |
|---|---|---|
| Port A access, written side | +49.0 | +33.4 |
| Port A access, other side | +26.3 | +23.2 |
| Port A pull-up, written side | -21.9 | -4.9 |
| Port A pull-up, other side | +8.0 | +3.7 |
| Port B access, written side | -7.8 | -6.0 |
| Port B access, other side | -14.5 | -7.1 |

| Total shift | flip_ns, 0.13 um | overlap_ratio, 0.13 um | flip_ns, 0.20 um | overlap_ratio, 0.20 um | static_write_mv, 0.20 um | Written |
|---|---|---|---|---|---|---|
| 0 | 0.363 | 2.492 | 0.292 | 3.094 | 202.9 | yes |
| 3 sigma | 0.656 | 1.379 | 0.459 | 1.973 | 157.9 | yes |
| 4 sigma | 0.872 | 1.037 | 0.554 | 1.634 | 142.9 | yes |
| 4.5 sigma | 1.051 | 0.860 | | | | yes |
| 5 sigma | 1.367 | 0.661 | 0.679 | 1.333 | 127.9 | yes |
| 6 sigma | | | 0.841 | 1.076 | 117.8 | yes |

The 0.20 um columns come from the five-sigma run of the table of runs. The 0.13 um columns come from the scratch script that the selection replaced, on the same deck and with the same method, except that its pull-up sigma was 15.7 mV. With the 0.13 um pull-ups the overlap at 5 sigma was 0.661 of three flip times and missed its bound. With the 0.20 um pull-ups it is 1.333 at 5 sigma and still 1.076 at 6 sigma. doc/notes/pull-up-length.md gives the cause and the fix.

On the deck of an earlier run (first loads, 6 um driver) and with the 0.13 um pull-ups, the same method did not flip the cell at all at 5 sigma. Halfway through the pulse the true line was at 38 mV, q at 0.67 V and qb at 0.08 V, and the cell returned to q high when the wordline fell. Two lines that should pull qb up had sagged. Port A's complement line was at 0.26 V, since the NMOS write pass restores it only to VDD less a threshold while the cell drains it. Port B's complement line was at 7 mV when port A's wordline rose, since port B had read the row for 2 ns by then, and through its access device it held qb down. The gradient shows the same two fights. A stronger port B access device lengthens the flip, and so does a stronger pull-up on the written node.

How long port B has read before the write matters most. In that earlier trial, with port B's precharge released and its wordline raised together with port A's wordline, as with aligned clocks, the 0.13 um cell wrote at 5 sigma with an overlap ratio of 1.76. In the macro port B's wordline falls one read pulse after it rises, so its complement line drains less than in this bench and for a shorter time. The bench bounds the case from the pessimistic side.

### Before and after

Between the earliest run and the final one, sq_wldrv first went from a 3 um driver PMOS (1.5 um NMOS, 1.0/0.5 um buffer) to 6 um in two fingers (2.5 um NMOS, 2.0/1.0 um buffer), and sq_ctrl now resets busy in a write two sg13g2_dlygate4sd3_1 after the replica trip, and still at the trip in a read. The column benches then took the extracted loads of sq_array, and the driver went to 8 um in two fingers (3.0 um NMOS, 2.6/1.3 um buffer). Each cell below gives the earliest run, the run with the first loads and the 6 um driver, and the final run, in that order.

| Figure | sf, -40 C | sf, 125 C | fs, -40 C | fs, 125 C | ff, 0.9 V, 125 C | ss, 1.32 V, -40 C | ss_cold |
|---|---|---|---|---|---|---|---|
| Wordline rise, driver bench (ps) | 143.3 / 98.5 / 94.7 | 139.4 / 100.5 / 94.9 | 166.7 / 107.7 / 98.9 | 159.9 / 107.0 / 101.9 | 119.9 / 84.6 / 82.9 | 83.6 / 60.6 / 57.6 | 199.5 / 129.3 / 118.4 |
| Wordline rise, write column (ps) | 165.5 / 117.4 / 115.7 | 164.4 / 117.3 / 119.8 | 188.3 / 127.3 / 124.0 | 182.1 / 132.7 / 123.5 | 147.8 / 100.6 / 100.5 | 89.7 / 60.8 / 54.7 | 216.8 / 148.6 / 138.2 |
| Write wordline pulse (ns) | 1.56 / 2.76 / 2.95 | 1.35 / 2.70 / 2.85 | 1.60 / 2.78 / 2.96 | 1.39 / 2.75 / 2.89 | 1.04 / 2.17 / 2.28 | 0.71 / 1.33 / 1.42 | 2.15 / 3.61 / 3.87 |
| Flip time (ns) | 0.392 / 0.364 / 0.363 | 0.324 / 0.301 / 0.288 | 0.266 / 0.227 / 0.228 | 0.248 / 0.222 / 0.216 | 0.233 / 0.210 / 0.202 | 0.136 / 0.122 / 0.119 | 0.389 / 0.347 / 0.344 |
| Overlap ratio | 1.174 / 2.369 / 2.492 | 1.230 / 2.826 / 3.078 | 1.744 / 3.791 / 3.913 | 1.636 / 3.874 / 4.118 | 1.313 / 3.265 / 3.497 | 1.524 / 3.421 / 3.661 | 1.607 / 3.228 / 3.411 |
| Read column dV at the amplifier (mV) | 221.2 / 213.2 / 171.8 | 224.2 / 215.6 / 171.2 | 246.4 / 248.2 / 169.8 | 249.9 / 249.8 / 188.2 | 234.2 / 227.4 / 180.0 | 396.9 / 393.7 / 290.9 | 227.4 / 226.5 / 167.5 |

The 6 um driver brought the wordline rise under 150 ps with the first loads. The driver bench had missed it in the earliest run at fs, -40 C (166.7 ps), fs, 125 C (159.9 ps) and ss_cold (199.5 ps), and the write column's wordline was above 150 ps at five of the seven crossings. The faster wordline also shortened the flip by 7 to 15%, most likely because the access devices reach full gate drive sooner.

With the extracted loads the 6 um driver missed the budget again in the column benches at ss_cold, while the driver bench still held it.

| Figure at ss_cold | Earliest | First loads, 6 um | Extracted loads, 6 um | Final, 8 um |
|---|---|---|---|---|
| Wordline rise, driver bench (ps) | 199.5 | 129.3 | 134.2 | 118.4 |
| Wordline rise, write column (ps) | 216.8 | 148.6 | 158.4 | 138.2 |
| Wordline rise, read column (ps) | 215.6 | 144.6 | 156.1 | 138.3 |
| Enable to wordline, driver bench (ns) | 1.27 | 1.28 | 1.50 | 1.53 |
| Replica time, write column (ns) | 0.390 | 0.376 | 0.562 | 0.546 |
| Read column dV at the amplifier (mV) | 227.4 | 226.5 | 168.6 | 167.5 |

The 8 um driver holds the rise everywhere in the final run (Wordline rise over its budget at ss_cold, Again on the extracted row). The longer replica time and the lower dV at the amplifier came with the extracted loads and not with the driver, since the run with the 6 um driver on those loads already shows them. The longer replica time lengthens the write pulse.

| Mismatch, sf, -40 C | Earliest | First loads, 6 um | Extracted loads, 8 um, 0.13 um pull-ups |
|---|---|---|---|
| Overlap ratio mean / sigma | 1.147 / 0.184 | 2.319 / 0.347 | 2.475 / 0.436 |
| Overlap ratio, worst (seed) | 0.695 (33) | 1.580 (4) | 1.638 (4) |
| Seeds with an overlap ratio below 1 | 11 of 50 | 0 of 50 | 0 of 50 |
| Overlap ratio, mean less 5 sigma | 0.227 | 0.585 | 0.297 |
| Flip time mean / sigma (ns) | 0.411 / 0.071 | 0.382 / 0.061 | 0.379 / 0.070 |
| Flip time, worst (seed) (ns) | 0.686 (33) | 0.560 (4) | 0.568 (4) |
| Static write margin mean / sigma (mV) | 158.9 / 22.4 | 157.9 / 19.7 | 157.9 / 19.7 |
| Static write margin, mean less 5 sigma (mV) | 46.8 | 59.6 | 59.6 |

In the run with the extracted loads and 0.13 um pull-ups the overlap ratio's mean rose a little but its sigma rose more, so the mean less 5 sigma fell from 0.585 to 0.297. At sf, 125 C the seeds below 1 went from 4 in the earliest run to 0 in both later runs, and the mean less 5 sigma went from 0.60 to 1.50 and then 1.40. The fs crossings had none below 1 in any run. The earliest run drew differently, since the device count changed, so its seed numbers do not match those of the later runs. The static margin belongs to the cell. The two runs on the extracted loads give the same static margin for every seed to within 1 uV, and the run with the first loads gives the same statistics.

Then the pull-ups went from 0.15/0.13 um to 0.15/0.20 um, on the same loads and driver.

| Mismatch, sf, -40 C | 0.13 um pull-ups | 0.20 um pull-ups |
|---|---|---|
| Overlap ratio mean / sigma | 2.475 / 0.436 | 3.088 / 0.373 |
| Overlap ratio, worst (seed) | 1.638 (4) | 2.410 (40) |
| Overlap ratio, mean less 5 sigma | 0.297 | 1.224 |
| Flip time mean / sigma (ns) | 0.379 / 0.070 | 0.299 / 0.036 |
| Flip time, worst (seed) (ns) | 0.568 (4) | 0.377 (4) |
| Static write margin mean / sigma (mV) | 157.9 / 19.7 | 202.8 / 16.8 |
| Overlap ratio at 5 sigma, five-sigma run | 0.661 | 1.333 |

The longer pull-up halves the flip time's sigma and removes most of its tail, since the written node no longer stops near its trip point.

### Misses

- None in the final run. Every crossing writes, the overlap ratio holds 1 with five sigma at every sf and fs crossing by extrapolation, and the five-sigma run holds it at sf, -40 C (1.333).

### Limits of the bench

- The static write margin of this bench holds port B's lines at VDD, which hides a write failure against port B's drained line. With the 0.13 um pull-ups it passed at the 5 sigma point of the earlier deck (72.9 mV) while the transient write failed there.
- The opposite static bound is no better guide. In a hand run of the same deck at sf, -40 C without mismatch, also with the first loads and the 6 um driver, with port B's true line forced to VDD and its complement line to 0 V, the cell flips only once the true line is within 0.05 mV of 0 V, and at the 4 sigma trial point not at all, while the transient writes there. Port B's lines float whenever its wordline is up, so neither static condition occurs in a cycle, and the transient overlap ratio is the figure to judge.

## Block crossings

### Runs

Each block bench runs once a crossing without mismatch in the final run. The column and wordline driver benches carry the extracted loads of sq_array with schematic cells and periphery, and the other benches are schematic alone. The offset bench runs once more with mismatch, seed 1. A budget that the plan states at ss_cold is held at every crossing, and the wordline rise budget is held in the column benches as well, where port B holds the row open.

### Wordline driver

benches/wordline_driver.sp drives row 0 from the kit AND2 of the enable through sq_predec and sq_wldrv, with the rows that share its predecode lines and 16 cells on precharged bitlines. Row 0 carries its extracted wire load, 5.0 fF to ground and 9.4 fF to port B's wordline, which its driver holds low.

| Crossing | wl_rise_ps (at most 150) | wl_fall_ps | enable_to_wl_ps |
|---|---|---|---|
| sf, 0.9 V, -40 C | 94.7 | 99.6 | 1153 |
| sf, 0.9 V, 125 C | 94.9 | 96.5 | 924.6 |
| fs, 0.9 V, -40 C | 98.9 | 92.4 | 1065 |
| fs, 0.9 V, 125 C | 101.9 | 92.1 | 885.6 |
| ff, 0.9 V, 125 C | 82.8 | 79.6 | 683.5 |
| ss, 1.32 V, -40 C | 57.6 | 50.1 | 423.7 |
| ss_cold, reference | 118.4 | 120.1 | 1532 |

In the column benches the same wordline rises 14 to 26 ps slower at the 0.9 V crossings, 138.2 ps in the write column and 138.3 ps in the read column at ss_cold. That leaves 11.7 ps of the budget. The column benches differ in that port B's wordline of the row is high and its cells are being read. We have not separated the cause.

### Read column

benches/read_column.sp is the write bench's column in a read. Cell 0 holds q low, port B holds the row open as in the write, and dV is taken at isolation.

| Crossing | dv_bl_mv | dv_sa_mv (at least 90) | Read right | wl_to_isolation_ns | isolation_to_sae_ps | replica_ns | clock_to_wl_ns | wl_rise_ps |
|---|---|---|---|---|---|---|---|---|
| sf, 0.9 V, -40 C | 276.4 | 172.1 | yes | 0.639 | 657.4 | 0.411 | 2.164 | 115.9 |
| sf, 0.9 V, 125 C | 267.8 | 171.7 | yes | 0.559 | 526.4 | 0.352 | 1.789 | 117.6 |
| fs, 0.9 V, -40 C | 445.7 | 169.8 | yes | 0.673 | 589.0 | 0.367 | 2.083 | 123.7 |
| fs, 0.9 V, 125 C | 402.9 | 188.4 | yes | 0.591 | 501.1 | 0.329 | 1.764 | 127.5 |
| ff, 0.9 V, 125 C | 315.3 | 180.4 | yes | 0.425 | 390.0 | 0.253 | 1.348 | 97.3 |
| ss, 1.32 V, -40 C | 546.5 | 291.2 | yes | 0.299 | 245.8 | 0.164 | 0.856 | 59.0 |
| ss_cold, reference | 345.6 | 167.6 | yes | 0.899 | 861.9 | 0.540 | 2.914 | 138.3 |

dV at the amplifier stays between 167 and 291 mV, so the largest over the smallest is 1.74 across the crossings, under the stretch bound of 2. The amplifier still sees only 38 to 64% of the bitline differential (Amplifier input lags the bitline).

### Read static noise margin

benches/rsnm.sp, one cell with both wordlines and all four bitlines high, nominal.

| Crossing | snm_mv (above 0), 0.20 um pull-ups | snm_mv, 0.13 um pull-ups |
|---|---|---|
| sf, 0.9 V, -40 C | 221.1 | 223.9 |
| sf, 0.9 V, 125 C | 168.5 | 181.9 |
| fs, 0.9 V, -40 C | 181.1 | 178.5 |
| fs, 0.9 V, 125 C | 119.2 | 129.6 |
| ff, 0.9 V, 125 C | 116.5 | 137.5 |
| ss, 1.32 V, -40 C | 271.9 | 277.9 |
| ss_cold, reference | 212.1 | 202.5 |

ff at 0.9 V, 125 C is now the lowest, then fs at 125 C. The two lobes are equal in a nominal cell. The longer pull-up costs 10 to 21 mV at 125 C and moves the margin by -3 to +10 mV at -40 C.

### Sense amplifier

benches/sense_offset.sp finds the offset of 32 amplifier copies by bisection. Without mismatch the offsets were zero to within the bisection step of 73 uV of the twelve steps that the bench then took, so the nominal run gives only the resolve time.

| Crossing | t_resolve_ps | winner_min_pct |
|---|---|---|
| sf, 0.9 V, -40 C | 243.7 | 69.4 |
| sf, 0.9 V, 125 C | 236.9 | 64.5 |
| fs, 0.9 V, -40 C | 202.4 | 64.4 |
| fs, 0.9 V, 125 C | 193.7 | 58.1 |
| ff, 0.9 V, 125 C | 168.5 | 59.8 |
| ss, 1.32 V, -40 C | 107.9 | 60.2 |
| ss_cold, reference | 295.8 | 69.4 |

With mismatch, seed 1, from the final run. The sigma is over the 32 copies and is held to 8% of the read column's dV at the same crossing (Squent architecture, Blocks).

| Crossing | vos_mean_mv | vos_sigma_mv | Copies beyond 150 mV | t_resolve_ps | dv_sa_mv | Sigma over dV |
|---|---|---|---|---|---|---|
| sf, 0.9 V, -40 C | 0.20 | 4.50 | 0 | 264.8 | 171.8 | 2.6% |
| sf, 0.9 V, 125 C | 0.15 | 4.60 | 0 | 253.9 | 171.2 | 2.7% |
| fs, 0.9 V, -40 C | 0.22 | 4.53 | 0 | 217.9 | 169.8 | 2.7% |
| fs, 0.9 V, 125 C | 0.20 | 4.65 | 0 | 205.6 | 188.2 | 2.5% |
| ff, 0.9 V, 125 C | 0.16 | 4.73 | 0 | 179.0 | 180.0 | 2.6% |
| ss, 1.32 V, -40 C | 0.30 | 4.75 | 0 | 112.3 | 290.9 | 1.6% |
| ss_cold, reference | 0.22 | 4.37 | 0 | 323.2 | 167.5 | 2.6% |

One seed of 32 copies gives the sigma to about 13%, which leaves ample room under the bound.

### Misses

- None of the block benches misses a budget at a crossing, and the amplifier offset holds with mismatch.
- The wordline rise at ss_cold is 138.2 ps in the write column, 138.3 ps in the read column and 118.4 ps in the driver bench, against a budget of 150 ps.

## Clock skew sweep

The two ports have independent clocks, so a same-row read and a write beside a read can meet at any offset. The pattern bench tries three offsets. We sweep port B's clock against port A's from -1.5 to +1.5 ns by 0.1 ns on a reduced deck to see where the accesses interact (review finding L4). A negative skew means that B's clock comes first.

### Bench

scripts/skew_sweep.py types out the deck from the pattern bench's harness in scripts/pattern.py and runs plain ngspice on one thread, one run a corner. The array is the extraction of the drawn sq_array (build/extracted/sq_array.spice from `signoff extract signoff/squent_array.toml sq_array`, capacitance only), which each run copies into its folder and simulates. The periphery, the wire stubs outside the array (circuit/sq_array_wires.sp) and the bench drivers are schematics. No mismatch is loaded. The script stops before simulating if the extraction is missing or older than build/gds/sq_array.gds.

The deck runs 64 cycles at 50 MHz. One write stores 00 in word 1 (row 0) and FF in word 31 (row 15), both in half 1, and an aligned read of word 31 on both ports follows, so that the first swept read changes DOUT. Each skew then takes two cycles with B's clock offset by the skew:

- Same-row read: both ports read the same word. The words alternate from skew to skew, so every read changes DOUT on both ports.
- Coupling cycle: A writes the other word, in the same columns and the other row, while B reads the word of the same-row read.

| Figure | How it is taken |
|---|---|
| Errors | benches/pattern_post.py on the whole deck, each error placed at its cycle's skew |
| Same-row dV | Smallest signed differential of the eight amplifiers at SAE in the same-row read, as the pattern's dv_sae_mv |
| Clock to DOUT | From the port's clock to the last DOUT bit, all through half supply, same-row reads |
| dV B beside the write | B's smallest differential at SAE in the coupling cycle |
| Floating window | From B's precharge release (precharge_b rising) to the rise of B's isolation line, through half supply |
| Cell window | From B's wordline rising to the rise of B's isolation line, through half supply |
| Writer's swing | A's driven bitline falling through half supply, earliest and latest of the eight columns |

The swing lies inside a window when the earliest column falls after the window opens and the latest falls before it closes. In the floating window the reader's bitline is released and still joined to its amplifier, so a kick from the writer stays on it until SAE.

### Results

Every figure below comes from the extracted array with the schematic periphery, from one run of `python3 scripts/skew_sweep.py --corners ss_hot,ff_cold,ff_hot,ss_cold,tt --jobs 3`. It ran on the tree of commit f3682fa with the 0.20 um pull-ups in the cell and in the drawn array, as commit a6def55 has them, so the deck has the 0.2 ns step limit of f3682fa. Results and waveforms are in build/sweeps/skew/CORNER, with the table of every skew in build/sweeps/skew/summary.md. The CPU minutes are those of one ngspice thread on a shared machine.

| Corner | Skews with errors | Smallest same-row dV (mV) | Clock to DOUT (ns) | Swing in the floating window | Swing in the cell window | Smallest dV B beside the write (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | none | 230 at +0.2 ns, port B | 1.72 to 1.86 | -0.3 to +0.4 ns | -0.3 to -0.1 ns | 261 at +0.2 ns | 69.3 |
| ss_cold | none | 143 at -0.7 ns, port A | 5.53 to 6.04 | -1.1 to +1.5 ns | -1.1 to -0.3 ns | 168 at +1.4 ns | 64.2 |
| ss_hot | none | 158 at +0.4 ns, port B | 4.54 to 4.96 | -0.8 to +1.2 ns | -0.8 to -0.2 ns | 179 at +0.4 ns | 54.9 |
| ff_cold | none | 247 at -0.1 ns, port A | 1.13 to 1.23 | -0.2 to +0.3 ns | -0.2 to -0.1 ns | 286 at +1.0 ns | 68.4 |
| ff_hot | none | 225 at -0.1 ns, port A | 1.26 to 1.37 | -0.2 to +0.3 ns | -0.2 to -0.1 ns | 251 at +1.2 ns | 63.1 |

Every skew at every corner read and wrote without error. The smallest same-row dV is 143 mV at ss_cold, against the row's 90 mV, and it shows no trend with the skew. At ss_cold port A's dV stays between 143 and 170 mV over the whole sweep and port B's between 156 and 186 mV. Clock to DOUT alternates with the word read, 00 or FF, and moves by less than 0.2 ns with the skew at the slow corners and less than 0.1 ns at tt and ff.

How far the writer's swing reaches into the reader's window depends on how long the reader's bitline floats before isolation, which is longest at the slow corners. There the swing lands on it from -1.1 to +1.5 ns at ss_cold and from -0.8 to +1.2 ns at ss_hot. At tt only skews of -0.3 to +0.4 ns bring the swing onto it, and at ff -0.2 to +0.3 ns. The swing falls inside the cell window, after the reader's wordline opens, only with B leading, by up to 1.1 ns at ss_cold and 0.1 to 0.2 ns at ff. With aligned clocks the writer swings 34 to 263 ps before B's wordline opens at every corner. B's dV beside the write shows no dip where the swing lands at any corner, and its lowest value, 168 mV at ss_cold, lies above the same-row figure of that corner.

### Superseded runs

Three earlier runs simulated arrays that are no longer the design. Their waveforms are not kept, and none of their figures stands for the current array.
- tt on the first drawn layout, extracted before the mirrored columns were spaced and shielded (doc/notes/bitline-neighbour-coupling.md), 66.5 CPU minutes. No error at any skew. Port A's same-row dV depended on the word read and not on the skew, 146 to 167 mV reading FF on row 15 against 237 to 289 mV reading 00 on row 0.
- ss_cold on the shielded layout with the 0.13 um pull-ups and the periphery of commit 19184bd, 57.5 CPU minutes. No error at any skew, smallest same-row dV 144 mV at -0.7 ns.
- tt on the shielded layout with the 0.13 um pull-ups and commit dd07915, 63.9 CPU minutes. No error at any skew, smallest same-row dV 229 mV at +0.2 ns.

The final run agrees with the last two to within 2 mV in its smallest dV.

### Misses

- None at any corner.
- The same-row read and the coupling cycle each use one pair of rows (0 and 15) and half 1 only.
- With aligned clocks the writer's swing misses the cell window at every corner, by 34 to 263 ps. It does land on the floating bitline, so review finding L4's aligned coupling cycle exercises the coupling, but not while the reader's cell drives the line.

## Whole-macro mismatch

We run the whole pattern with the kit's mismatch models at ss_cold and ff_hot, three fixed seeds at each. `signoff help spec` gives `--samples N` as "this many samples for the rows that have any", and no pattern row has samples. The runs show that the option still draws samples for the pattern: signoff runs the nominal corner first and then seeds 1, 2 and 3 with the mismatch libraries (mos_ss_mismatch, res_wcs_mismatch and the like, `.option seed=N`). So each corner costs four pattern runs, not three. We ran with `-j 1` and `--out` in a scratch folder, because the default folder build/signoff/squent.sim.pattern is emptied by every other pattern run.

Every figure below comes from the extracted array with the schematic periphery, printed by benches/pattern_post.py in signoff's run. Clock to DOUT is the worse port's. The minutes are each one-thread run's wall time, which here matches its CPU time. The four ss_cold runs took 82.3 CPU minutes together.

### ss_cold, first layout

`signoff sim signoff/squent.toml pattern --corner ss_cold --samples 3 -j 1 --out /tmp/sk/mismatch_ss_cold`. This run started before the layout change of doc/notes/bitline-neighbour-coupling.md and simulated the first extraction, with 10.8 fF between neighbouring columns' lines, and the control before the sq_ctrl.sp change of commit 19184bd. None of its figures stands for the current macro.

| Sample | Errors | Bits checked | Clock to DOUT (ns) | dV at SAE (mV) | Isolation to SAE (ps) | Wordline to precharge (ps) | Write overlap ratio | SAE release ratio | Minutes |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0 | 264 | 6.19 | 72.8 | 834.5 | 577.5 | 4.31 | 3.13 | 19.7 |
| seed 1 | 0 | 264 | 6.31 | 50.2 | 848.9 | 565.4 | 3.62 | 2.94 | 20.5 |
| seed 2 | 0 | 264 | 6.37 | 53.5 | 814.7 | 585.7 | 3.85 | 2.86 | 22.1 |
| seed 3 | 0 | 264 | 6.22 | 56.5 | 809.1 | 576.3 | 3.77 | 2.88 | 19.7 |

On that layout every sample missed the 90 mV dv_sae row, and mismatch took a further 16 to 23 mV off the nominal. Every other figure held.

### ss_cold, 0.13 um pull-ups

`signoff sim signoff/squent.toml pattern --corner ss_cold --samples 3 -j 2 --out /tmp/me/mm_ss`, on commit dd07915, the extraction with spaced and shielded columns and the 8 um wordline driver. The nominal sample equals the CI run's ss_cold figures.

| Sample | Errors | Bits checked | Clock to DOUT (ns) | dV at SAE (mV) | Isolation to SAE (ps) | Wordline to precharge (ps) | Write overlap ratio | SAE release ratio | Minutes |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0 | 264 | 6.04 | 155.2 | 836.6 | 591.6 | 4.12 | 3.41 | 20.8 |
| seed 1 | 0 | 264 | 6.05 | 144.5 | 849.8 | 581.0 | 3.41 | 2.94 | 21.2 |
| seed 2 | 0 | 264 | 6.11 | 134.0 | 818.5 | 603.1 | 3.90 | 2.90 | 20.2 |
| seed 3 | 0 | 264 | 6.14 | 140.3 | 810.8 | 587.1 | 3.47 | 3.08 | 20.0 |

Mismatch takes 11 to 21 mV off the nominal dV at ss_cold and adds up to 0.1 ns to the access, and every figure holds its row. The minutes are wall times of runs that shared the machine.

### ss_cold, 0.20 um pull-ups

`signoff sim signoff/squent.toml pattern --corner ss_cold --samples 3 -j 2 --out build/mismatch/ss_cold` (`make mismatch`), on the tree of commit f3682fa with the 0.20 um pull-ups in the cell and in the drawn array, as commit a6def55 has them. The pattern deck was still the 23-cycle one with the 0.2 ns step of f3682fa. The nominal sample agrees with the CI run of a6def55 to within 0.1%.

| Sample | Errors | Bits checked | Clock to DOUT (ns) | dV at SAE (mV) | Isolation to SAE (ps) | Wordline to precharge (ps) | Write overlap ratio | SAE release ratio | Minutes |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0 | 264 | 6.04 | 155.5 | 834.6 | 589.5 | 4.21 | 3.41 | 23.0 |
| seed 1 | 0 | 264 | 6.07 | 146.0 | 853.3 | 579.1 | 3.54 | 3.13 | 23.7 |
| seed 2 | 0 | 264 | 6.09 | 116.8 | 818.7 | 603.5 | 3.56 | 2.92 | 21.8 |
| seed 3 | 0 | 264 | 6.12 | 130.5 | 812.3 | 587.6 | 3.28 | 3.10 | 21.5 |

Every sample reads and writes without error and holds every row. Mismatch takes 10 to 39 mV off the nominal dV, and seed 2 is the lowest at 116.8 mV against the row's 90 mV. The seeds draw other samples than in the run with the 0.13 um pull-ups, because the extraction of the changed layout lists the devices in another order (77 of 2178 device lines kept their place), so the two runs cannot be compared seed by seed. The minutes are wall times of runs that shared the machine.

### ff_hot, 0.13 um pull-ups

`signoff sim signoff/squent.toml pattern --corner ff_hot --samples 3 -j 1 --out /tmp/sk/mismatch_ff_hot`, on the extraction with spaced and shielded columns and the periphery of commit 19184bd with the 8 um wordline driver that commit dd07915 brought.

| Sample | Errors | Bits checked | Clock to DOUT (ns) | dV at SAE (mV) | Isolation to SAE (ps) | Wordline to precharge (ps) | Write overlap ratio | SAE release ratio | Minutes |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0 | 264 | 1.38 | 236.8 | 187.6 | 137.9 | 4.30 | 2.87 | 18.1 |
| seed 1 | 0 | 264 | 1.39 | 228.9 | 189.2 | 134.8 | 4.02 | 2.75 | 19.0 |
| seed 2 | 0 | 264 | 1.38 | 219.8 | 186.5 | 138.2 | 4.19 | 2.68 | 21.6 |

We stopped the run during seed 3 to keep to this block's time, before signoff had written seed 2's post.log. Seed 2's figures come from `python3 benches/pattern_post.py` with SIGNOFF_DIR set to that sample's folder, the command that signoff runs as the bench's post, on the waveforms of signoff's run. The three runs and the stopped seed 3 took 59.0 CPU minutes together.

At ff_hot mismatch takes 8 to 17 mV off the nominal 236.8 mV, and every figure holds with a wide margin.

### ff_hot, 0.20 um pull-ups

`signoff sim signoff/squent.toml pattern --corner ff_hot --samples 3 -j 2 --out build/mismatch/ff_hot`, on commit a6def55 with its 21-cycle pattern deck. The nominal sample equals the CI run's ff_hot figures.

| Sample | Errors | Bits checked | Clock to DOUT (ns) | dV at SAE (mV) | Isolation to SAE (ps) | Wordline to precharge (ps) | Write overlap ratio | SAE release ratio | Minutes |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0 | 232 | 1.38 | 237.4 | 187.9 | 137.7 | 4.70 | 2.87 | 17.5 |
| seed 1 | 0 | 232 | 1.39 | 224.3 | 189.2 | 134.7 | 4.31 | 2.72 | 17.7 |
| seed 2 | 0 | 232 | 1.38 | 220.5 | 186.5 | 138.2 | 4.49 | 2.77 | 18.0 |
| seed 3 | 0 | 232 | 1.39 | 219.5 | 184.9 | 141.9 | 4.11 | 2.73 | 17.8 |

Mismatch takes 13 to 18 mV off the nominal dV at ff_hot, and every figure holds its row with a wide margin. A first try of this run started on the 23-cycle deck and failed in every sample's post program, because the cycle table in the tree changed to 21 cycles while the simulations ran and the post program reads the table when it starts. We ran it again on the unchanged tree.

### Misses

- None with the 0.20 um pull-ups. In the runs with the 0.13 um pull-ups, ff_hot seed 3 was stopped after about three minutes and gave no figures.
