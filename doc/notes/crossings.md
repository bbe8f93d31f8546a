# Crossings

The sign-off runs the five corners of the specification. Outside CI we also run the short block benches at the crossings where the n and p devices part. These are sf and fs at 0.9 V, -40 and 125 C, ff at 0.9 V and 125 C, and ss at 1.32 V and -40 C. ss_cold (0.9 V, -40 C) runs beside them as the reference at which the plan states its budgets. Every figure below comes from the schematic with the estimated wire loads of the committed sq_port and sq_array_wires.

The figures come from these runs.

| Run | Command | Results |
|---|---|---|
| Crossings, after | `make crossings`, which types out the column decks, checks them against the committed copies and runs `python3 scripts/crossings.py all` | build/crossings/results_all.json |
| Offsets with mismatch | `python3 scripts/crossings.py offsets` | build/crossings/results_offsets.json |
| Crossings, before | the same `make crossings` on the previous sq_wldrv and sq_ctrl | not kept in the repository |
| Tables | `python3 scripts/crossings.py summary --results FILE`, one `--results` for each file | printed |

The offsets selection was added after the crossings run, so results_all.json holds no offset runs. A new `make crossings` now runs them too.

## Write margin

### Bench

benches/write_column.sp is typed out by scripts/column_deck.py. It holds one column of 16 sq_cell8t on both ports' bitline pairs, with the wire loads and side coupling of column 0, and port A's sq_precharge, the 2:1 sq_colmux with the other half idle, sq_sense and sq_wdrv. Port A's control is the cycle path of sq_ctrl gate for gate in kit cells. It holds the busy flop, the enable delay and AND, the replica NAND3, sq_wldrv and sq_repcol, the trip inverter, the two delay cells and the o21ai that reset busy in a write, the write AND gates and their buffer, and the precharge and amplifier controls. The registers are replaced by bench drivers whose outputs stand still through the cycle. The control lines carry their wire estimate and the gates of the other columns, lumped into one device each. The row decoder drives row 0 and the six rows that share its predecode lines, and the other 15 cells of row 0 load both wordlines.

Cell 0 holds q high and port A writes a 0 into it. Port B reads row 0 through the whole run. Its precharge is released at 0.8 ns and its wordline rises at 1.0 ns, so its bitlines float and the true one acts as a second pull-up on the node being written. Port B's replica stays off, so port A's replica runs alone and gives the shortest wordline pulse. The pulse comes from the replica and the delay cells at each crossing, so at sf, fs and ss it is the slow corner's own pulse.

Before the transient, a DC sweep forces both wordlines to VDD and port A's two lines from one source through resistors. Port B's lines sit at VDD on its precharge. The static write margin is the true line's voltage where q and qb cross.

| Figure | Meaning |
|---|---|
| flip_ns | From the later of the wordline rising and the true line falling, both at half VDD, to q crossing qb |
| overlap_ns | From that start to the earlier of the wordline falling and the write pass turning off |
| overlap_ratio | overlap_ns over three times flip_ns, at least 1 (architecture, Read and write cycle) |
| write_margin_ns | Wordline fall less the flip, at least 0 |
| static_write_mv | Static write margin, above 0 |
| wl_pulse_ns | Wordline pulse at half VDD |
| precharge_restore_ns | Precharge on to the written line within 10 mV of VDD, at most 3 ns |

A write that never flips prints write_flipped = 0, an overlap ratio of 0 and a negative margin, and is counted as a miss.

### Nominal results

From `make crossings`, schematic.

| Crossing | Flipped | flip_ns | overlap_ns | overlap_ratio | write_margin_ns | static_write_mv | wl_pulse_ns | replica_ns | wl_rise_ps | precharge_restore_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| sf, 0.9 V, -40 C | yes | 0.364 | 2.587 | 2.369 | 2.391 | 162.8 | 2.755 | 0.281 | 117.4 | 0.340 |
| sf, 0.9 V, 125 C | yes | 0.301 | 2.554 | 2.826 | 2.397 | 218.1 | 2.699 | 0.245 | 117.3 | 0.325 |
| fs, 0.9 V, -40 C | yes | 0.227 | 2.579 | 3.791 | 2.553 | 267.8 | 2.780 | 0.269 | 127.3 | 0.432 |
| fs, 0.9 V, 125 C | yes | 0.222 | 2.580 | 3.874 | 2.527 | 332.9 | 2.749 | 0.241 | 132.7 | 0.413 |
| ff, 0.9 V, 125 C | yes | 0.210 | 2.053 | 3.265 | 1.956 | 288.1 | 2.165 | 0.181 | 100.6 | 0.273 |
| ss, 1.32 V, -40 C | yes | 0.122 | 1.253 | 3.421 | 1.209 | 409.9 | 1.331 | 0.118 | 60.8 | 0.197 |
| ss_cold, reference | yes | 0.347 | 3.357 | 3.228 | 3.267 | 202.7 | 3.614 | 0.376 | 148.6 | 0.519 |

Every crossing writes with room. sf at -40 C is the weakest, as finding L3 of the design review expected, since a slow access device writes there against a fast pull-up and port B's floating true line.

### Mismatch

50 seeds (1 to 50) at each sf and fs crossing, with the kit's mismatch on every device of the bench, from `make crossings`, schematic. Sigma is the sample standard deviation. The worst sample is the lowest, except for the flip time, where it is the longest.

| Crossing | Figure | Mean | Sigma | Worst (seed) | Mean, 5 sigma toward worse | Bound |
|---|---|---|---|---|---|---|
| sf, -40 C | write_margin_ns | 2.382 | 0.068 | 2.230 (4) | 2.042 | 0 |
| sf, -40 C | static_write_mv | 157.9 | 19.65 | 122.8 (4) | 59.6 | 0 |
| sf, -40 C | overlap_ratio | 2.319 | 0.347 | 1.580 (4) | 0.585 | 1, missed |
| sf, -40 C | flip_ns | 0.382 | 0.061 | 0.560 (4) | 0.687 | |
| sf, 125 C | write_margin_ns | 2.394 | 0.038 | 2.320 (28) | 2.204 | 0 |
| sf, 125 C | static_write_mv | 217.6 | 18.16 | 183.1 (4) | 126.8 | 0 |
| sf, 125 C | overlap_ratio | 2.785 | 0.257 | 2.205 (4) | 1.500 | 1 |
| sf, 125 C | flip_ns | 0.309 | 0.029 | 0.393 (4) | 0.455 | |
| fs, -40 C | write_margin_ns | 2.553 | 0.035 | 2.487 (37) | 2.378 | 0 |
| fs, -40 C | static_write_mv | 265.7 | 19.84 | 227.8 (13) | 166.5 | 0 |
| fs, -40 C | overlap_ratio | 3.731 | 0.288 | 3.244 (4) | 2.292 | 1 |
| fs, -40 C | flip_ns | 0.233 | 0.018 | 0.271 (4) | 0.322 | |
| fs, 125 C | write_margin_ns | 2.528 | 0.026 | 2.482 (37) | 2.396 | 0 |
| fs, 125 C | static_write_mv | 329.2 | 18.03 | 297.9 (45) | 239.1 | 0 |
| fs, 125 C | overlap_ratio | 3.866 | 0.231 | 3.439 (4) | 2.712 | 1 |
| fs, 125 C | flip_ns | 0.224 | 0.013 | 0.254 (4) | 0.290 | |

All 200 runs finished, every sample flipped in the transient and in the static sweep, and no sample has an overlap ratio below 1. The wordline pulse varies little (sigma 24 to 37 ps on 2.7 to 2.8 ns).

### Five sigma on the access and pull-up devices

The architecture asks for the write overlap at sf, 0.9 V with 5 sigma on the access and pull-up devices. 50 seeds reach about 2.3 sigma, so the column "Mean, 5 sigma toward worse" above is an extrapolation of a normal spread and not a simulated sample. On it the static write margin holds at every crossing (59.6 mV at sf, -40 C). The overlap ratio falls to 0.585 at sf, -40 C and misses its bound of 1.

The ratio is the overlap over a flip time that is skewed toward long flips, so the two extrapolations disagree. Taking the flip time five sigma long (0.687 ns) and the nominal overlap gives a ratio of 1.26. To see which is nearer, we ran a hand trial on a scratch copy of the sf, -40 C write deck, not yet a selection of scripts/crossings.py. Cell 0 was replaced by a copy with a DC source in the gate of each access and pull-up device, each shifting that device's threshold. One-sigma shifts are 19.7 mV for an access device (0.30/0.13 um) and 15.7 mV for a pull-up (0.15/0.13 um), from the kit's mismatch coefficients. We moved each device by one sigma alone, took the change of the flip time, and shifted all six together along that gradient to a total of n sigma.

| Device, weaker by one sigma | Flip time change (ps) |
|---|---|
| Port A access, written side | +47.1 |
| Port A access, other side | +21.1 |
| Port A pull-up, written side | -18.2 |
| Port A pull-up, other side | +5.0 |
| Port B access, written side | -4.3 |
| Port B access, other side | -4.7 |

| Total shift | flip_ns | overlap_ratio | static_write_mv | Written |
|---|---|---|---|---|
| 0 | 0.364 | 2.369 | 162.8 | yes |
| 3 sigma | 0.633 | 1.362 | 107.9 | yes |
| 4 sigma | 0.883 | 0.977 | 92.9 | yes |
| 4.5 sigma | 1.178 | 0.732 | 82.9 | yes |
| 5 sigma | none | 0 | 72.9 | no |

The shifts are of the threshold only. The kit's mobility and size mismatch is left out.

At 5 sigma the cell does not flip at all. Halfway through the pulse the true line is at 38 mV, q sits at 0.67 V and qb at 0.08 V, and the cell returns to q high when the wordline falls. A longer wordline would not help at this point, since the cell has stopped short of its trip. Two lines that should pull qb up have sagged. Port A's complement line is at 0.26 V (0.64 V in the nominal cell), since the NMOS write pass restores it only to VDD less a threshold while the cell drains it. Port B's complement line is at 7 mV when port A's wordline rises, since port B has read the row for 2 ns by then, and through its access device it holds qb down.

The static sweep still reports 73 mV of margin at that point, because it holds port B's lines at VDD. The static write margin of this bench is therefore optimistic for a row that the other port reads.

How long port B has read before the write matters most. With port B's precharge released and its wordline raised together with port A's wordline, as with aligned clocks, the same trial gives these figures.

| Total shift | flip_ns | overlap_ratio | Written |
|---|---|---|---|
| 0 | 0.244 | 3.537 | yes |
| 4 sigma | 0.399 | 2.162 | yes |
| 5 sigma | 0.490 | 1.760 | yes |

In the macro port B's wordline falls one read pulse after it rises, so its complement line drains less than in this bench and for a shorter time. The bench bounds the case from the pessimistic side, and the clock skew sweep is where the realistic worst placement should be found.

### Before and after the two changes

Two circuits changed between the runs. sq_wldrv went from a 3 um driver PMOS (1.5 um NMOS, 1.0/0.5 um buffer) to 6 um in two fingers (2.5 um NMOS, 2.0/1.0 um buffer). sq_ctrl resets busy in a write two sg13g2_dlygate4sd3_1 after the replica trip, and still at the trip in a read.

| Figure | sf, -40 C | sf, 125 C | fs, -40 C | fs, 125 C | ff, 0.9 V, 125 C | ss, 1.32 V, -40 C | ss_cold |
|---|---|---|---|---|---|---|---|
| Wordline rise, driver bench (ps) | 143.3 to 98.5 | 139.4 to 100.5 | 166.7 to 107.7 | 159.9 to 107.0 | 119.9 to 84.6 | 83.6 to 60.6 | 199.5 to 129.3 |
| Wordline rise, write column (ps) | 165.5 to 117.4 | 164.4 to 117.3 | 188.3 to 127.3 | 182.1 to 132.7 | 147.8 to 100.6 | 89.7 to 60.8 | 216.8 to 148.6 |
| Write wordline pulse (ns) | 1.56 to 2.76 | 1.35 to 2.70 | 1.61 to 2.78 | 1.39 to 2.75 | 1.04 to 2.17 | 0.71 to 1.33 | 2.15 to 3.61 |
| Flip time (ns) | 0.392 to 0.364 | 0.324 to 0.301 | 0.266 to 0.227 | 0.248 to 0.222 | 0.233 to 0.210 | 0.137 to 0.122 | 0.389 to 0.347 |
| Overlap ratio | 1.174 to 2.369 | 1.230 to 2.826 | 1.744 to 3.791 | 1.636 to 3.874 | 1.313 to 3.265 | 1.524 to 3.421 | 1.607 to 3.228 |
| Read column dV at the amplifier (mV) | 221.2 to 213.2 | 224.2 to 215.6 | 246.4 to 248.2 | 249.9 to 249.8 | 234.2 to 227.4 | 396.9 to 393.7 | 227.4 to 226.5 |

The faster wordline also shortens the flip by 7 to 15%, most likely because the access devices reach full gate drive sooner. The wordline driver bench missed its 150 ps budget before at fs, -40 C (166.7 ps), fs, 125 C (159.9 ps) and ss_cold (199.5 ps), and the write column's wordline was above 150 ps at five of the seven crossings. Both now hold everywhere.

| Mismatch, sf, -40 C | Before | After |
|---|---|---|
| Overlap ratio mean / sigma | 1.147 / 0.184 | 2.319 / 0.347 |
| Overlap ratio, worst (seed) | 0.695 (33) | 1.580 (4) |
| Seeds with an overlap ratio below 1 | 11 of 50 | 0 of 50 |
| Overlap ratio, mean less 5 sigma | 0.227 | 0.585 |
| Flip time mean / sigma (ns) | 0.411 / 0.071 | 0.382 / 0.061 |
| Flip time, worst (seed) (ns) | 0.686 (33) | 0.560 (4) |
| Static write margin mean / sigma (mV) | 158.9 / 22.4 | 157.9 / 19.7 |
| Static write margin, mean less 5 sigma (mV) | 46.8 | 59.6 |

At sf, 125 C the seeds below 1 went from 5 to 0 and the mean less 5 sigma from 0.60 to 1.50. The fs crossings had none below 1 before either. The draws differ between the runs, since the device count changed, so seed numbers do not match across them. The static margin belongs to the cell and did not change beyond the draw.

### Misses

- The overlap ratio at sf, 0.9 V, -40 C with five sigma is 0.585 by extrapolation of the 50 seeds, against a bound of 1.
- With five sigma placed on the six access and pull-up devices along the flip-time gradient, in the hand trial, the cell does not flip at sf, 0.9 V, -40 C. The ratio is 0.977 at 4 sigma.

### Limits of the bench

- The static write margin of this bench holds port B's lines at VDD, which hides the write failure above. It passes at five sigma by extrapolation (59.6 mV) and at the 5 sigma trial point (72.9 mV) while the transient write fails there.
- The opposite static bound is no better guide. In a hand run of the same deck at sf, -40 C without mismatch, with port B's true line forced to VDD and its complement line to 0 V, the cell flips only once the true line is within 0.05 mV of 0 V, and at the 4 sigma trial point not at all, while the transient writes there. Port B's lines float whenever its wordline is up, so neither static condition occurs in a cycle, and the transient overlap ratio is the figure to judge.

## Block crossings

### Runs

Each block bench runs once a crossing without mismatch from `make crossings`, on the schematic. The offset bench runs once more with mismatch, seed 1, from `python3 scripts/crossings.py offsets`. A budget that the plan states at ss_cold is held at every crossing, and the wordline rise budget is held in the column benches as well, where port B holds the row open.

### Wordline driver

benches/wordline_driver.sp drives row 0 from the kit AND2 of the enable through sq_predec and sq_wldrv, with the rows that share its predecode lines and 16 cells on precharged bitlines.

| Crossing | wl_rise_ps (at most 150) | wl_fall_ps | enable_to_wl_ps |
|---|---|---|---|
| sf, 0.9 V, -40 C | 98.5 | 106.4 | 963.6 |
| sf, 0.9 V, 125 C | 100.5 | 101.8 | 777.2 |
| fs, 0.9 V, -40 C | 107.7 | 97.4 | 900.4 |
| fs, 0.9 V, 125 C | 107.0 | 96.9 | 750.7 |
| ff, 0.9 V, 125 C | 84.6 | 83.1 | 577.8 |
| ss, 1.32 V, -40 C | 60.6 | 56.2 | 361.4 |
| ss_cold, reference | 129.3 | 128.2 | 1284 |

In the column benches the same wordline rises 15 to 26 ps slower at the 0.9 V crossings, 148.6 ps in the write column and 144.6 ps in the read column at ss_cold. That leaves 1.4 ps of the budget. The column benches differ in that port B's wordline of the row is high and its cells are being read. We have not separated the cause.

### Read column

benches/read_column.sp is the write bench's column in a read. Cell 0 holds q low, port B holds the row open as in the write, and dV is taken at isolation.

| Crossing | dv_bl_mv | dv_sa_mv (at least 90) | Read right | wl_to_isolation_ns | isolation_to_sae_ps | replica_ns | clock_to_wl_ns | wl_rise_ps |
|---|---|---|---|---|---|---|---|---|
| sf, 0.9 V, -40 C | 387.2 | 213.2 | yes | 0.509 | 659.7 | 0.276 | 1.977 | 120.7 |
| sf, 0.9 V, 125 C | 381.3 | 215.6 | yes | 0.453 | 529.2 | 0.240 | 1.643 | 116.8 |
| fs, 0.9 V, -40 C | 691.7 | 248.2 | yes | 0.576 | 589.9 | 0.265 | 1.923 | 132.4 |
| fs, 0.9 V, 125 C | 614.3 | 249.8 | yes | 0.506 | 502.3 | 0.237 | 1.633 | 127.0 |
| ff, 0.9 V, 125 C | 466.0 | 227.4 | yes | 0.357 | 391.2 | 0.178 | 1.244 | 102.2 |
| ss, 1.32 V, -40 C | 854.1 | 393.7 | yes | 0.257 | 246.0 | 0.116 | 0.792 | 58.2 |
| ss_cold, reference | 508.4 | 226.5 | yes | 0.735 | 863.4 | 0.370 | 2.668 | 144.6 |

dV at the amplifier stays between 213 and 394 mV, so the largest over the smallest is 1.85 across the crossings, under the stretch bound of 2. The amplifier still sees only 36 to 57% of the bitline differential (doc/notes/read-pass-lag.md).

### Read static noise margin

benches/rsnm.sp, one cell with both wordlines and all four bitlines high, nominal.

| Crossing | snm_mv (above 0) |
|---|---|
| sf, 0.9 V, -40 C | 223.9 |
| sf, 0.9 V, 125 C | 181.9 |
| fs, 0.9 V, -40 C | 178.5 |
| fs, 0.9 V, 125 C | 129.6 |
| ff, 0.9 V, 125 C | 137.5 |
| ss, 1.32 V, -40 C | 277.9 |
| ss_cold, reference | 202.5 |

fs at 125 C is the lowest, then ff at 0.9 V, 125 C. The two lobes are equal in a nominal cell.

### Sense amplifier

benches/sense_offset.sp finds the offset of 32 amplifier copies by bisection. Without mismatch the offsets are zero to within the bisection step of 73 uV, so the nominal run gives only the resolve time.

| Crossing | t_resolve_ps | winner_min_pct |
|---|---|---|
| sf, 0.9 V, -40 C | 243.7 | 69.4 |
| sf, 0.9 V, 125 C | 236.9 | 64.5 |
| fs, 0.9 V, -40 C | 202.4 | 64.4 |
| fs, 0.9 V, 125 C | 193.7 | 58.1 |
| ff, 0.9 V, 125 C | 168.5 | 59.8 |
| ss, 1.32 V, -40 C | 107.9 | 60.2 |
| ss_cold, reference | 295.8 | 69.4 |

With mismatch, seed 1, from `python3 scripts/crossings.py offsets`. The sigma is over the 32 copies and is held to 8% of the read column's dV at the same crossing (architecture, Blocks).

| Crossing | vos_mean_mv | vos_sigma_mv | Copies beyond 150 mV | t_resolve_ps | dv_sa_mv | Sigma over dV |
|---|---|---|---|---|---|---|
| sf, 0.9 V, -40 C | 0.20 | 4.50 | 0 | 264.8 | 213.2 | 2.1% |
| sf, 0.9 V, 125 C | 0.15 | 4.60 | 0 | 253.9 | 215.6 | 2.1% |
| fs, 0.9 V, -40 C | 0.22 | 4.54 | 0 | 217.9 | 248.2 | 1.8% |
| fs, 0.9 V, 125 C | 0.20 | 4.65 | 0 | 205.6 | 249.8 | 1.9% |
| ff, 0.9 V, 125 C | 0.16 | 4.73 | 0 | 179.0 | 227.4 | 2.1% |
| ss, 1.32 V, -40 C | 0.30 | 4.75 | 0 | 112.3 | 393.7 | 1.2% |
| ss_cold, reference | 0.22 | 4.37 | 0 | 323.2 | 226.5 | 1.9% |

One seed of 32 copies gives the sigma to about 13%, which leaves ample room under the bound.

### Misses

- None of the block benches misses a budget at a crossing, and the amplifier offset holds with mismatch.
- The wordline rise in the write column at ss_cold, 148.6 ps, is within 1.4 ps of its 150 ps budget. It is met, but any added wordline load misses it.
- The write margin misses at sf, 0.9 V, -40 C with five sigma are listed under Write margin.
