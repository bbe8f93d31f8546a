# Timed model and its bench

## Design

model/sq_dpram32x8.sv is a timed real-number model with the macro's ports. A read on a port runs through four delays and one margin:

- clock to wordline, from the clock pin to the selected wordline at half supply;
- the window, from the wordline to the selected isolation line at half supply, with the port alone or with both replica wordlines high;
- isolation to SAE;
- SAE to DOUT, taken separately for a rising and a falling DOUT bit;
- dV = r t at the amplifier, with r the bitline slope that the amplifier sees.

The access of a read is the sum of the four delays. A read whose dV does not exceed the amplifier's mean offset returns X. A read of one address on one port that overlaps a write of it on the other returns X, two overlapping writes of one address store X, and a write leaves DOUT as it was.

The read margin is judged on a row read by both ports at once, where the cell and the replica cell both share their pull-down. The model takes r, t and the offset by the zscore bench's definition: r is the cell current over the read column's C_bl, t is the window less the read column's lag, both with their means and spreads over 24 copies, and the read column is a nominal transistor read (the notes Read z-score deck and Read z-score statistics). dV then has mean mu_r mu_t and variance mu_r^2 sigma_t^2 + mu_t^2 sigma_r^2 + sigma_r^2 sigma_t^2, and with the amplifier offset this gives z, P_FAIL = 0.5 erfc(z/sqrt(2)) and the yield (1 - P_FAIL)^256 of the 256 bits, all from model/sq_stats_pkg.sv.

| Parameter, per port | From | Used for |
|---|---|---|
| CLOCK_TO_WORDLINE_NS, WINDOW_NS, SHARED_WINDOW_NS, ISOLATION_TO_SAE_NS, SAE_TO_DOUT_RISE_NS, SAE_TO_DOUT_FALL_NS | slice | access |
| SLOPE_MV_PER_NS, SHARED_SLOPE_MV_PER_NS | slice | dV of each read against the offset |
| MARGIN_SLOPE_MV_PER_NS, MARGIN_WINDOW_NS | zscore decks, mean over the copies | z |
| SLOPE_SPREAD, WINDOW_SPREAD | zscore decks, sigma over mean | z |
| OFFSET_MEAN_MV, OFFSET_SIGMA_MV | zscore decks | z, and X below the mean offset |

## Block runs

benches/model_bench.py runs five decks at each corner through signoff's corner header, at most three at once, one ngspice process each:

| Deck | Contents | Gives |
|---|---|---|
| slice (benches/model_slice.sp) | Both ports' sq_ctrl, predecoders and 16 wordline drivers, column 0 of the array with its 16 cells, the replica column, one amplifier and DOUT latch a port, the extracted wire loads of column 0 and the replica, and the gates of the other columns and amplifiers as loads | the four delays a port, the window alone and beside the other port, the slope r with the port alone and with both ports on one row |
| window, column, offset (the zscore bench's decks, 24 copies) | The zscore bench's copies of cell current, window and amplifier offset with the mismatch models of the corner, and its nominal read column | the margin's r, t and offset, means and spreads, through the zscore post program |
| read (benches/model_read.sp) | The whole macro with the extracted array, the pattern bench's drivers and loads, five cycles | the transistors' clock-to-DOUT, worse bit, each port |

The slice reads row 1 on both ports (the shared slope), then port A alone, then both ports on different rows (the shared window), then port B alone. The macro read does the same after a write of 0x00 and 0xFF, so every bit of each timed read changes. Both decks start their first cycle at 40 ns, 30 ns after the supply ramp, where the pattern starts at 70 ns. The model runs the macro read's cycle table in Icarus (benches/model_tb.sv) and prints each port's worst access, z, P_FAIL and yield. access_error_pct is the larger of the two ports' errors against the transistors. The bench also prints copies_z, the zscore post program's own z from the same copies, beside the model's.

The zscore decks take the corner header with the MOS models switched to their mismatch section and the header's seed, which is 1 in a run without samples. Sample 1 of the zscore bench at the same corner draws the same copies, so the model's z equals that sample's read_z.

## Corners

The bench takes process, supply and temperature from signoff's corner header, and stops when they differ from SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP. It holds no table of corner names, so it runs at any corner that a configuration gives it. The spread deck of the earlier bench looked the corner's name up in a table of the five corners and stopped with a key error at any other.

## Power-up of the model's decks

The macro read is typed out by scripts/model_deck.py from the pattern bench's deck function with pattern_bench set, so it powers up as the pattern does (the note Power-up stops with the register-timed enable): 50 mV seeds on the slave latch of every other register and on the complement node of busy and of the dummy register, the DOUT seed of the odd bits on DOUT itself, since the a21oi latch has no node q, and the supply's 0.2 ns breakpoints up to 30 ns. Its first cycle stays at 40 ns, after the settle grid. The pattern's threshold probes and their saves are taken out, so the bench's check of the read gives no isolation_to_sae_ps, and the bench prints none. The generator stops if the pattern deck holds no probe section or names a probe outside it. The read slice takes the same register seeds on its own control instances (xa_ctrl and xb_ctrl) and the same grid. Its DOUT seeds sit on qb, which the a21oi latch still has.

Before this, the read deck seeded the node q of the odd DOUT bits, which the new latch does not have, and ngspice ignored those eight seeds with a warning. The read at ss_cold below ran with no warning.

## Findings

- The NAND2 SR latch of DOUT, before the a21oi latch, switched about 110 ps later for a falling bit than for a rising one at tt (348 against 226 ps) and about 300 ps later at ss_cold, because a falling DOUT needed both NANDs of the latch. One SAE-to-DOUT delay would have put the model 3% off at tt. The model has a delay for each edge.
- In its first form the model chose the window at the clock edge. With aligned clocks the port whose always block ran first did not yet see the other port's read and took the window of a port alone, 0.2 ns short in the test case. The model now decides the window when the row opens, so a read on the other port that starts up to one wordline delay later is counted. tests/test_model_bench.py holds the case.
- The first run of the bench stopped after its decks had run, because the slice's waveforms were read with the pattern checker's list of nodes, which the slice does not save. The wave reader now takes the list of nodes that each deck saves.
- The model's z lay 18 to 39% above the zscore bench's read_z at every corner (ss_cold 8.79 against 6.40). Its mean dV came from the slice's same-row read, 166 mV on port A at ss_cold against the zscore copies' 133 to 162 mV, and its spreads from six zscore copies, which gave port A an r spread of 10.1% and port B 6.0% on identical circuits. The model now takes r, t and the offset from the zscore bench's own decks and post program at 24 copies, and its z equals the zscore bench's sample 1 to four digits at every corner.
- The macro read deck of the ss_cold run, run by hand with ngspice beside an unchanged copy, cost 175 s of CPU against 210 s with reltol 1e-3 in place of 5e-4, but put the transistors' access 1.7% (port A) and 2.4% (port B) later, 6.062 and 6.113 ns against 5.960 and 5.969 ns. The read keeps 5e-4.

## Results

Runs of `signoff sim signoff/squent.toml model --corner C --out build/runs/model_C` at commit 2db453e, one corner at a time, on the extracted array with the periphery from its schematics. The model's z comes from the zscore decks on schematic cells with the typed array wires. read_z is sample 1 of `signoff sim signoff/squent.toml zscore --corner C --samples 2 --out build/runs/zscore_C` from the same tree.

| Corner | Transistors, port A / B (ns) | Model, port A / B (ns) | Error (%) | Model z | read_z, sample 1 | Model z over read_z |
|---|---|---|---|---|---|---|
| tt | 1.853 / 1.852 | 1.859 / 1.858 | 0.30 | 15.1575 | 15.1575 | 1.0000 |
| ss_cold | 5.960 / 5.969 | 5.965 / 5.997 | 0.47 | 6.5708 | 6.5708 | 1.0000 |
| ss_hot | 4.916 / 4.929 | 4.924 / 4.931 | 0.17 | 8.7325 | 8.7325 | 1.0000 |
| ff_cold | 1.228 / 1.227 | 1.231 / 1.232 | 0.44 | 17.4600 | 17.4599 | 1.0000 |
| ff_hot | 1.362 / 1.357 | 1.365 / 1.362 | 0.35 | 18.9563 | 18.9563 | 1.0000 |

The model's access lies within 0.17 to 0.47% of the transistors', against the 10% of the row and our aim of 3%. The margin parameters of the model at each corner:

| Corner | r mean A / B (mV/ns) | t mean A / B (ns) | r spread A / B | t spread A / B |
|---|---|---|---|---|
| tt | 1272 / 1420 | 0.185 / 0.172 | 0.059 / 0.058 | 0.022 / 0.024 |
| ss_cold | 293 / 329 | 0.541 / 0.489 | 0.132 / 0.144 | 0.044 / 0.041 |
| ss_hot | 337 / 377 | 0.491 / 0.450 | 0.101 / 0.107 | 0.032 / 0.032 |
| ff_cold | 2052 / 2318 | 0.122 / 0.114 | 0.050 / 0.048 | 0.021 / 0.024 |
| ff_hot | 1686 / 1891 | 0.138 / 0.129 | 0.045 / 0.040 | 0.020 / 0.024 |
| ss_cold_085 | 211 / 237 | 0.689 / 0.621 | 0.152 / 0.167 | 0.052 / 0.048 |

### With the new access chain

At commit 128d643, with the access chain of the note Access chain of the port control and the decks above, `signoff sim signoff/squent.toml model --corner ss_cold --out build/runs/model_ss_cold` gave these figures, the macro read on the extracted array and the periphery from its schematics, the margin from the zscore decks on schematic cells with the typed array wires.

| Figure | ss_cold | ss_cold at commit 2db453e |
|---|---|---|
| Transistors' access, port A / B (ns) | 4.818 / 4.757 | 5.960 / 5.969 |
| Model's access, port A / B (ns) | 4.833 / 4.784 | 5.965 / 5.997 |
| Access error (%) | 0.57 | 0.47 |
| Model z | 6.5621 | 6.5708 |
| read_z, sample 1 of the zscore bench at commit 128d643 | 6.5621 | |
| CPU of the run (s) | 407 | 396 |
| CPU of the slice / read / window / offset / column decks (s) | 91 / 240 / 45 / 24 / 2 | 86 / 241 / 35 / 26 / 3 |

The access error stays under our aim of 3% and the row's 10%. The model's z equals the zscore bench's sample 1 at the same corner. The run took 6.8 core-minutes at a load average near 4, and the window deck grew by 10 s with the larger window path (the note Read z-score deck, section "With the new access chain").

### A corner of our own

A private copy of the configuration under build/ that includes signoff/squent.toml and adds the corner ss_cold_085 (ss, 0.85 V, -40 C, resistors, capacitors and HBT at wcs) ran the bench with `signoff sim build/squent_low.toml model --corner ss_cold_085 --out build/runs/model_ss_cold_085`. The copy is not committed.

| Figure | ss_cold_085 | ss_cold, for comparison |
|---|---|---|
| Transistors' access, port A (ns) | 7.745 | 5.960 |
| Transistors' access, port B (ns) | 7.767 | 5.969 |
| Model's access, port A (ns) | 7.729 | 5.965 |
| Model's access, port B (ns) | 7.761 | 5.997 |
| Access error (%) | 0.21 | 0.47 |
| Model z | 5.67 | 6.57 |
| P_FAIL | 7.3e-09 | 2.5e-11 |
| Window of port A alone (ns) | 1.185 | 0.923 |
| r spread, port A | 0.152 | 0.132 |

The bench ran through with every deck at 0.85 V, took its conditions from the header, and gave an access error of 0.21%. The model's z of 5.67 there is 14% under ss_cold's 6.57. It is the model's figure at a corner outside the specification's range, not a row of the configuration.

## CPU time

Each figure is the user and system CPU time of the whole `signoff sim` run as /usr/bin/time reports it, decks, Icarus and post program included, with up to three simulations at once on a machine shared with other work. The decks' own CPU times come from the bench's log.

| Corner | Run (CPU s) | slice | read | window | offset | column |
|---|---|---|---|---|---|---|
| tt | 311 | 67 | 196 | 26 | 15 | 2 |
| ss_cold | 396 | 86 | 241 | 35 | 26 | 3 |
| ss_cold, again | 342 | 75 | 209 | 31 | 21 | 2 |
| ss_hot | 310 | 70 | 184 | 30 | 20 | 2 |
| ff_cold | 322 | 72 | 200 | 26 | 18 | 2 |
| ff_hot | 315 | 74 | 185 | 28 | 20 | 2 |
| ss_cold_085 | 308 | 65 | 181 | 32 | 23 | 2 |

The bench takes 5.2 to 5.4 core-minutes a corner at tt, ss_hot and the ff corners. At ss_cold it took 396 s (6.6 core-minutes) in the run of the table, at a load average of 5, and 342 s (5.7 core-minutes) when the same command ran again into build/runs/model_ss_cold_again after the other corners. Every deck, the unchanged window and offset decks as well, took 8 to 14% longer in the first, so the difference is the machine's load and not the bench. The lower supply of ss_cold_085 cost 308 s. The aim is 6 core-minutes a corner with 24 copies, which ss_cold meets in the second run and misses by 10% in the first. The earlier bench, with six copies, took 6.3 to 6.7 core-minutes a corner in hand runs.

The macro read is 60% of the bench and its 70 ns power-up (in the pattern's timing) a quarter of the read. Hand runs of the ss_cold decks with their transient cut short gave 50 s of CPU for the read's first 20 ns and 15 s for the next 50 ns, and 19 s and 8 s for the slice's. Both decks now start their first cycle at 40 ns, which leaves the transistors' access at ss_cold the same to 0.1 ps (5.9597 and 5.9690 ns). The ramp itself, with its 0.2 ns steps and 256 cells leaving their power-up seeds, is the cost left, and an operating point with nodesets in place of the ramp is the lever we see for it.
