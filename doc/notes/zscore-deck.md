# Read z-score deck

## Design

benches/zscore.sp is one fixed-seed Monte Carlo run that writes zscore_mc.txt for the zscore post program. scripts/zscore_deck.py types it out, and the committed deck must equal the script's output. The run holds three independent sets of K = 24 copies and one read column, each a separate instance, so every copy draws its own mismatch.

| Set | Copies | What one copy holds | Figure per copy |
|---|---|---|---|
| Cell current | 24 | One sq_cell8t holding 0 on q, both wordlines and all four bitlines at vdd, each bitline on its own source | ia_a, ia_b from the true bitline sources |
| Sensing window | 24 | One sq_repcol with its extracted replica wires and one replica path per port | t_a, t_b |
| Amplifier offset | 24 per port | One sq_sense with the load of the offset bench | vos_a, vos_b |
| Read column | 1 | One window copy that also reads column 0 of the array through a row wordline, a column mux and an amplifier per port | C_bl, lag and dV at SAE per port |

Both wordlines are high in the cell copies, so the two ports share the pull-down, which is the untracked same-row case. The operating point must leave every q below vdd/4, and the run stops with an error otherwise.

The replica path, zscore_window_path, copies sq_ctrl's replica cells line by line: the NAND3 on the wordline enable, the trip inverters, the AND3 and INV4 of the isolation line and the AND4 and BUF4 of SAE. The select and read inputs sit at vdd, and the unselected half's isolation line is tied high, where it stays through a read. The path also carries sq_port's replica wordline driver and replica bitline load, a precharge with both sides on the line, the dummy mux pair and the dummy amplifier. The isolation line drives the read pass devices of eight columns and SAE drives eight amplifier tails. The wordline enable comes from a bench PWL with a 100 ps edge through an sg13g2_buf_2 on the bench supply. The window t runs from the replica wordline crossing vdd/2 rising to the selected isolation line crossing vdd/2 rising, where the read pass turns off.

The read column, zscore_column_copy, holds one replica column with both ports' paths, as a window copy does, and in each path a row wordline driver from the same enable, a precharge, the selected and the idle column mux, and an amplifier with the offset bench's load on its nodes. Its column holds 16 cells. Row 0 holds 0 and is read on both ports at once, and the other rows alternate. Zero-volt sources give row 0's read current on each port.

The amplifier copies take the offset bench's load on each node: the read pass device, the idle pass device of the other column, a DOUT NAND input with its other input high and 3 fF of wire. Behind the pass device each line has 20 fF fed through 2 kohm from its source, as in benches/sense_offset.sp. The pair sits at vdd - 60 mV +/- dv/2, eight amplifiers share the drivers of sq_ctrl for isolation, SAE and amplifier precharge, and the sign of v(sa_t) - v(sa_c) after SAE gives the decision. vos is the dv at which the decision flips, positive when sa_t needs the higher voltage.

## Loads

The control and predecode wires are those that scripts/netlist.py writes into circuit/sq_port.sp.

| Wire | fF |
|---|---|
| Isolation line and SAE of each path | 11.76 |
| Replica select line and the row's predecode line | 12.26 |

The wires of column 0, row 0 and the replica column come from the extracted array, build/extracted/sq_array.spice, made by `signoff extract signoff/squent_array.toml sq_array` after `make layout` on the array with the vss shields on the column boundaries (doc/notes/bitline-neighbour-coupling.md). We typed them into the generator with their source named. Capacitance to nets that a copy does not hold (the neighbour column, the other rows' wordlines, cell nodes) and couplings under 0.1 fF go into the vss figure. Each net also carries the stub outside the array that circuit/sq_array_wires.sp holds, 1.0 fF on a bitline and 0.4 fF on a wordline.

| Net | To vss (fF) | To vdd (fF) | Stub (fF) |
|---|---|---|---|
| a_bl | 14.17 | 0.38 | 1.0 |
| a_blb | 10.01 | 0.27 | 1.0 |
| b_bl | 10.38 | 0.08 | 1.0 |
| b_blb | 14.24 | 0.12 | 1.0 |
| a_wl | 10.56 | 0.32 | 0.4 |
| b_wl | 7.79 | 1.13 | 0.4 |
| a_rbl | 14.13 | 0.60 | 1.0 |
| b_rbl | 9.75 | 0.80 | 1.0 |
| a_rwl | 10.01 | 0.66 | 0.4 |
| b_rwl | 4.26 | 1.03 | 0.4 |

| Coupling | fF |
|---|---|
| a_bl to a_blb, b_bl to b_blb | 8.52 each |
| a_wl to b_wl | 9.43 |
| a_rbl to a_rwl | 8.31 |
| b_rbl to b_rwl | 7.85 |
| a_blb to b_bl | 0.18 |
| a_bl to a_wl | 0.13 |
| a_rwl to b_rwl | 0.12 |

Two of these are unusual. Each bitline couples to its own complement by 8.5 fF, so the complement follows the falling line and costs differential. Each replica bitline couples to its replica wordline by about 8 fF, so the rising replica wordline lifts the replica bitline above vdd, by about 0.15 V at tt, before the replica cells pull it down. The deck takes the neighbour column's lines as quiet and puts their coupling in the vss figure. Behind the shields it is 0.79 fF at most, on port B's complement line.

## Bitline capacitance

The deck no longer carries C_bl as a constant. Each run measures it on the read column, per port: the charge that row 0's cell draws from the time its row wordline passes 90% of vdd to the time the isolation line starts to rise (10% of vdd), over the bitline differential gained in that time. This takes in the extracted wires with their coupling, the access drains, the precharge, both column muxes and the amplifier node behind the open read pass, at the corner of the run. The post program divides each port's cell currents by that port's C_bl.

At tt it comes to 60 fF on port A and 52 fF on port B (table below), against the 29.4 fF that the deck carried before from an AC of one schematic bitline with estimated wires. It exceeds each true line's own capacitance, because the complement line follows the true one through their 8.5 fF coupling and the model needs the capacitance of the differential. Port A's true line is the heavier since it runs beside a boundary shield.

## Lag

The post program models each copy's differential at the amplifier as dV = I (t - lag) / C_bl. The read column fixes the lag per port: lag = T - dV_sa C_bl / I, where T is the column's own window, dV_sa its amplifier differential when its SAE crosses vdd/2, and I its cell current. The lag counts the row wordline's delay behind the replica's, its rise, the read pass lag and the pass turning off.

The current I must be taken as the copies take theirs, with both wordlines high. The deck takes the mean current from the time the later of the two row wordlines passes 90% of vdd to the time the isolation line starts to rise (10% of vdd), that is the charge the cell draws over that time divided by the time. Three other choices gave a biased lag:
- The peak of the current over the window ran 6 to 15% above the copies' mean at every corner in an earlier version of the deck, because q lags the wordline. At ss_cold, -40 C, a nominal cell on an ideal 200 ps wordline ramp peaks at 18.6 uA and settles at 17.2 uA.
- Before the later wordline is up, the cell reads on one port alone and draws about a quarter more (21.6 uA against 17.2 uA for that cell). A few tens of ps of skew between the column's two wordlines let the peak catch that.
- The current at the instant where the cell's q node peaks, after the later wordline is up, was the deck's choice until the cell's pull-ups grew to 0.20 um. On port B at ss_cold with mismatch it ran 11 to 19% above the mean current over the same stretch, and it put the model's mean dV of port B at 0.82 of the pattern's dv_sae. With the mean current the same seeds give 0.86 and 0.87.

The read column is one mismatch draw, so its current and window sit away from the copies' means by their own spread. The lag corrects the current's draw, since the model's mean dV is dV_sa times the copies' mean current over I, plus the copies' mean rate times the difference between the mean window and T.

The lag itself also carries the column's draw, since the read pass, the amplifier and the row wordline driver of the column have mismatch as well, and that part moves every copy's dV alike. At ss_cold, with the deck of this note and the 0.13 um pull-ups, samples 1 and 2 of `signoff sim signoff/squent.toml zscore --corner ss_cold` and four runs by hand with `--seed 3` to `--seed 6` gave these lags, all from schematic cells with the typed array wires. A hand run of the deck typed out with `--nominal`, the read column without mismatch, gave 551 ps on port A and 559 ps on port B.

| Run | sample 1 | sample 2 | seed 3 | seed 4 | seed 5 | seed 6 |
|---|---|---|---|---|---|---|
| Lag A (ps) | 617 | 546 | 495 | 625 | 438 | 478 |
| Lag B (ps) | 647 | 632 | 581 | 602 | 597 | 515 |

Their spread is about 45 to 70 ps against a window less lag of about 490 ps, so one column's draw can move the mean dV by about 10%. The z-score keeps that shift in its mean and does not count it in sigma_dV. Several read columns, averaged, would narrow it at about 5% more run time each.

## Run

The deck runs one transient. It reads both ports' windows and the read column, and takes seven offset decisions. The cell currents are read at its operating point. The operating point needs nodesets on the stack and amplifier nodes of the replica path, because without them ngspice can fall back to gmin stepping, which drops the cell nodesets and leaves cells near q = 0.55 V or at q = vdd.

The offset takes seven bisection decisions from a bracket of +/- 150 mV, which leaves a bracket of 2.3 mV. The first decision starts from the operating point with the nodes at the bitline voltages, as in the offset bench. For each further one the run pauses once every latch has split by 0.15 vdd, the bitline sources move with `alter`, and a new cycle is laid after the pause: SAE off and amplifier precharge with the read pass off, then the read pass opens and the nodes settle through it, isolate and sense. Precharge and settling take 300 ps and 700 ps at 1.2 V and stretch as (1.2/vdd)^4 below that. Every decision also ends at a limit 2 ns (stretched the same way) after its SAE, and a latch that has not split by then is decided by the sign of its split.

At each pause the deck checks that the offset SAE is high and measures how far the split at the start of isolation moved over the last third of the settling time, against 1 mV plus 5% of dv. A copy over that limit is not stopped on. Its offset is moved away from zero by the largest change seen and counted in vos_unsettled, so an amplifier that does not settle is reported with its bound.

Against the offset bench the method differs as follows:
- seven decisions from +/- 150 mV instead of twelve, for CPU time;
- pauses and `alter` instead of alterparam and reset, since reset expands the netlist again;
- sq_ctrl's INV4 and BUF4 drivers instead of bench BUF2s;
- a decision taken once every latch has split, rather than at a fixed time after SAE.

SAE follows the isolation by a bench delay instead of the AND4, since that delay does not move the offset.

Every transient pauses through `stop when` as soon as its work is done, watched by observers built from two-input minimums. The largest step is 20 ps at 1.2 V and grows as (1.2/vdd)^2. A run fails with `zscore: error:` and exit status 1, and leaves no valid file, when a cell state is wrong, a replica wordline, isolation line or SAE never crosses vdd/2, the read column gives no capacitance or current, the transient runs to its end, an offset SAE stays low, or an offset bound never left the bracket.

## Monte Carlo file

zscore_mc.txt is version 3. The post program checks every line and stops on anything else.

| Line | Content |
|---|---|
| 1 | squent-zscore-mc 3 |
| 2, 3 | cbl_a_f, cbl_b_f: C_bl of each port in F |
| 4, 5 | lag_a_s, lag_b_s: the lag of each port in s |
| 6, 7 | column_dv_a_v, column_dv_b_v: the read column's dV_sa in V |
| 8 | copies K |
| 9 on | index, ia_a, ia_b, t_a, t_b, vos_a, vos_b |

Besides the file the deck prints these figures.

| Figure | Meaning |
|---|---|
| copies | K |
| vos_outside, vos_unsettled | Offsets outside the bracket, and offsets moved for settling |
| settle_worst | Largest settling change over its limit |
| cbl_a_ff, cbl_b_ff | C_bl per port |
| ia_a_mean_ua, ia_a_sigma_ua, ia_b_mean_ua, ia_b_sigma_ua | Cell read current per port |
| t_a_mean_ps, t_a_sigma_ps, t_b_mean_ps, t_b_sigma_ps | Sensing window per port |
| vos_a_mean_mv, vos_a_sigma_mv, vos_b_mean_mv, vos_b_sigma_mv | Amplifier offset per port |
| lag_a_ps, lag_b_ps | Lag per port |
| column_dv_a_mv, column_dv_b_mv | The read column's dV_sa |
| column_share_a, column_share_b | dV_sa over the bitline differential at isolation |
| column_window_a_ps, column_window_b_ps | The read column's window T |
| column_current_a_ua, column_current_b_ua | The read column's cell current I |

The post program prints z, z_a, z_b, the dV and offset moments of each port, p_fail and yield_pct as before, and now also column_dv_mv_a, column_dv_mv_b and the ratios dv_ratio_a and dv_ratio_b of each port's mean dV to the read column's dV_sa.

## Results

The current deck and cell ran in the clean-clone CI run of commit a6def55 (0.20 um pull-ups, the read column's current as its mean over the shared read). All figures come from the schematic cells with the array's wires from the extraction as typed capacitors, and the last column from the pattern on the extracted array in the same CI run.

| Corner | Seed | z | dV mean A / B (mV) | dV sigma A / B (mV) | Column dV A / B (mV) | Lag A / B (ps) | Column I A / B (uA) | Pattern dv_sae (mV) | Mean dV over dv_sae, A / B |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 14.99 | 231 / 231 | 14.6 / 14.8 | 231 / 240 | 172 / 181 | 75.7 / 77.1 | 232.7 | 0.99 / 0.99 |
| tt | 2 | 15.79 | 238 / 229 | 13.3 / 14.0 | 233 / 236 | 164 / 179 | 73.3 / 78.4 | 232.7 | 1.02 / 0.99 |
| ss_cold | 1 | 6.40 | 141 / 133 | 20.0 / 20.4 | 158 / 141 | 618 / 647 | 18.4 / 18.1 | 155.3 | 0.91 / 0.86 |
| ss_cold | 2 | 7.12 | 162 / 134 | 18.0 / 18.4 | 158 / 146 | 547 / 633 | 16.6 / 19.0 | 155.3 | 1.04 / 0.87 |
| ss_hot | 1 | 8.58 | 156 / 151 | 16.7 / 17.1 | 167 / 159 | 457 / 488 | 21.2 / 21.1 | 160.4 | 0.97 / 0.94 |
| ss_hot | 2 | 9.53 | 169 / 149 | 14.6 / 15.2 | 167 / 161 | 417 / 480 | 19.8 / 22.1 | 160.4 | 1.06 / 0.93 |
| ff_cold | 1 | 17.28 | 250 / 255 | 13.6 / 13.9 | 247 / 264 | 112 / 117 | 123.5 / 125.9 | 267.7 | 0.93 / 0.95 |
| ff_cold | 2 | 18.02 | 259 / 253 | 12.6 / 13.4 | 251 / 256 | 107 / 116 | 120.1 / 127.3 | 267.7 | 0.97 / 0.94 |
| ff_hot | 1 | 18.61 | 234 / 235 | 11.5 / 11.2 | 228 / 246 | 120 / 127 | 102.5 / 105.3 | 237.4 | 0.99 / 0.99 |
| ff_hot | 2 | 18.95 | 244 / 236 | 11.1 / 11.5 | 238 / 240 | 114 / 125 | 100.3 / 106.3 | 237.4 | 1.03 / 0.99 |

Every port and seed lies within 0.86 to 1.06 of the pattern's dv_sae, inside the 15% of the plan. The tables below come from earlier runs of the deck, with the read column's current at the q node's peak and the 0.13 um pull-ups, and are kept for the faults and the CPU time.

### Earlier runs

Each corner ran with seeds 1 and 2 through `signoff sim signoff/squent.toml zscore --corner C`, from a copy of this tree with the deck and post program of this note. All figures come from the schematic: the zscore bench simulates cells from their schematics and takes the array's wires from the extraction as typed capacitors. The post program gave z and the dV moments, and the deck the rest.

| Corner | Seed | z | z_a | z_b | dV mean A / B (mV) | dV sigma A / B (mV) | Column dV A / B (mV) | Ratio A / B | Pattern dv_sae, extracted (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 14.90 | 14.98 | 14.90 | 227 / 224 | 14.4 / 14.4 | 232 / 240 | 0.98 / 0.94 | 232 |
| tt | 2 | 15.58 | 16.98 | 15.58 | 239 / 223 | 13.3 / 13.8 | 234 / 237 | 1.02 / 0.94 | 232 |
| ss_cold | 1 | 6.36 | 6.86 | 6.36 | 143 / 130 | 20.2 / 20.0 | 159 / 141 | 0.90 / 0.92 | 155 |
| ss_cold | 2 | 7.05 | 8.76 | 7.05 | 165 / 129 | 18.2 / 17.9 | 159 / 146 | 1.04 / 0.89 | 155 |
| ss_hot | 1 | 8.55 | 9.11 | 8.55 | 157 / 148 | 16.8 / 16.8 | 168 / 159 | 0.94 / 0.93 | 160 |
| ss_hot | 2 | 9.48 | 11.14 | 9.48 | 172 / 145 | 14.8 / 14.9 | 168 / 162 | 1.03 / 0.90 | 160 |
| ff_cold | 1 | 17.09 | 17.22 | 17.09 | 243 / 243 | 13.2 / 13.5 | 248 / 263 | 0.98 / 0.93 | 267 |
| ff_cold | 2 | 17.76 | 19.10 | 17.76 | 254 / 244 | 12.5 / 13.1 | 254 / 257 | 1.00 / 0.95 | 267 |
| ff_hot | 1 | 18.56 | 18.56 | 18.80 | 232 / 230 | 11.4 / 11.0 | 233 / 247 | 1.00 / 0.93 | 237 |
| ff_hot | 2 | 18.82 | 20.36 | 18.82 | 247 / 232 | 11.1 / 11.4 | 241 / 241 | 1.03 / 0.96 | 237 |

The last column is the pattern's dv_sae_mv on the extracted array from the clean-clone CI run, the worst amplifier of every same-row read. The plan asks the mean dV to lie within 15% of it. With that deck port B at ss_cold missed, at 0.82 of it (127 mV in the CI run of commit dd07915 against 155 mV), while every other port and corner lay within 0.90 to 1.07. The current deck brings it to 0.86 (table above). The ratio to the pattern is not a goal of the configuration, since benches share no results and a goal bounds figures of the whole run, not one corner's pair.

These runs used the 6 um wordline driver. After the driver grew to 8 um, the same command at tt gave z = 14.86 and 15.63 for seeds 1 and 2, mean dV of 225 / 223 mV and 237 / 220 mV, and ratios of 0.98 / 0.94 and 1.02 / 0.94, within 1% of the table.

| Corner | Seed | Lag A / B (ps) | C_bl A / B (fF) | Column I A / B (uA) | ia A, B (uA) | t A, B (ps) | vos A, B (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 178 / 189 | 59.9 / 52.0 | 77.2 / 79.4 | 76.1 / 4.51, 74.8 / 4.33 | 357 / 4.1, 345 / 4.4 | -1.46 / 4.28, 0.39 / 4.19 |
| tt | 2 | 168 / 187 | 60.2 / 52.3 | 73.9 / 81.1 | 76.3 / 3.86, 73.6 / 4.09 | 356 / 4.3, 346 / 4.2 | -1.07 / 4.45, -0.29 / 3.96 |
| ss_cold | 1 | 633 / 674 | 57.6 / 50.8 | 18.3 / 18.7 | 17.4 / 2.29, 17.0 / 2.44 | 1107 / 23.5, 1063 / 20.7 | -1.27 / 4.29, 0.29 / 4.08 |
| ss_cold | 2 | 553 / 660 | 58.7 / 50.8 | 16.5 / 20.0 | 17.7 / 1.81, 16.3 / 2.04 | 1099 / 23.1, 1064 / 23.2 | -1.07 / 4.17, -0.49 / 3.94 |
| ss_hot | 1 | 464 / 504 | 60.0 / 52.3 | 21.2 / 21.6 | 20.4 / 2.06, 20.0 / 2.14 | 928 / 15.5, 892 / 14.6 | -0.98 / 3.65, 0.49 / 3.88 |
| ss_hot | 2 | 420 / 501 | 60.3 / 52.3 | 19.6 / 22.8 | 20.7 / 1.65, 19.3 / 1.84 | 923 / 16.0, 894 / 14.9 | -0.88 / 4.28, -0.39 / 3.57 |
| ff_cold | 1 | 118 / 124 | 60.7 / 52.7 | 127.5 / 131.1 | 125.0 / 6.28, 123.2 / 5.86 | 235 / 2.5, 228 / 2.9 | -0.98 / 4.78, 0.29 / 4.52 |
| ff_cold | 2 | 112 / 121 | 60.9 / 53.1 | 123.2 / 132.1 | 125.4 / 5.52, 121.5 / 5.68 | 235 / 2.7, 228 / 2.8 | -1.07 / 4.45, -0.20 / 4.08 |
| ff_hot | 1 | 124 / 132 | 61.5 / 53.8 | 105.1 / 108.6 | 104.3 / 4.65, 102.9 / 4.17 | 261 / 2.8, 253 / 3.1 | -0.59 / 5.14, 0.88 / 5.14 |
| ff_hot | 2 | 115 / 129 | 61.9 / 54.2 | 100.3 / 108.9 | 104.3 / 4.17, 101.6 / 4.27 | 261 / 3.1, 253 / 3.1 | -0.68 / 4.69, -0.49 / 4.61 |

The ia, t and vos cells give mean / sigma over the 24 copies, with sigma the sample standard deviation.

The worst corner is ss_cold with z = 6.36 (seed 1, port B), above the specification's 5.0. The spread of the cell current sets most of the dV spread at every corner. At ss_cold, seed 1, port A, the current gives 19 mV and the window 7 mV of the 20 mV sigma, and at tt 13 mV and 5 mV of 14 mV. The offset sigma of about 4 to 5 mV adds little.

Fixed seeds give the same mismatch draws at every corner, so a copy or the read column that is strong at one corner is strong at all. Port B's read column cell draws 6 to 10% above the copies' mean current at tt and ff in both seeds, and port B's ratio sits at 0.89 to 0.96 for that reason.

### Ratio to the read column

dv_ratio_a and dv_ratio_b are each port's mean dV over the read column's dV_sa from the same run. They stay between 0.89 and 1.04 at every corner and seed, inside the goal of 0.85 to 1.15 that we propose for the configuration. The ratio is near 1 by construction, apart from the read column's own draw of current and window. It guards the bench itself. A lag left out of the post program takes it to about 2, and the peak current of the read column, our first choice, took it down to 0.70 at ss_cold.

The review asks for the zscore mean dV within 15% of the pattern's dv_sae_mv at every corner. Benches share no results in the sign-off tool, so that ratio cannot be a goal. The pattern column of the table above holds it for comparison by hand.

### Offset against the offset bench

The offset bench, benches/sense_offset.sp, is not a bench of signoff/squent.toml, so `signoff sim signoff/squent.toml sense_offset` refuses it. We ran it from a copy of the tree whose configuration adds the bench and a stretch row with two samples on vos_sigma_mv, with the same command at each corner. Its 32 copies have the same load, source and bitline as the zscore copies.

| Corner | zscore vos sigma A, seeds 1 / 2 (mV) | zscore vos sigma B, seeds 1 / 2 (mV) | Offset bench sigma, seeds 1 / 2 (mV) | Offset bench mean, seeds 1 / 2 (mV) |
|---|---|---|---|---|
| tt | 4.28 / 4.45 | 4.19 / 3.96 | 4.82 / 4.54 | 0.27 / -0.43 |
| ss_cold | 4.29 / 4.17 | 4.08 / 3.94 | 4.43 / 3.98 | 0.23 / -0.49 |
| ss_hot | 3.65 / 4.28 | 3.88 / 3.57 | 4.43 / 3.98 | 0.23 / -0.49 |
| ff_cold | 4.78 / 4.45 | 4.52 / 4.08 | 5.11 / 5.05 | 0.30 / -0.38 |
| ff_hot | 5.14 / 4.69 | 5.14 / 4.61 | 5.11 / 5.05 | 0.30 / -0.38 |

The offset bench ran at 27 C at every corner. Its deck keeps a `.temp 27` line, which follows the corner's temperature in the run deck and overrides it, so ss_cold and ss_hot gave the same figures. Its column therefore compares by process and supply only. On that basis the zscore copies' sigma of 3.6 to 5.1 mV agrees with the offset bench's 4.0 to 5.1 mV, and runs about 8% lower on average, within the spread that two seeds of 24 and 32 copies leave.

## Faults

Each fault was applied with `patch -p1` to a copy of the tree, and the zscore bench ran there at every corner with the same command and seeds as above. Every sample must hold, so the read_z row fails at a corner when z of either seed falls below 5.0, and the sign-off tool counts the fault caught when the row fails at some corner. We hold the faults to the stricter bar of z below 5.0 at every corner, and a run must complete with its figures, because a crash is no catch. The offset columns give seed 1 and then seed 2.

The latch pair at minimum size, tests/faults/sense_latch_pair_minimum.patch:

| Corner | z, seeds 1 / 2 | vos mean A / B (mV) | vos sigma A / B (mV) | outside / unsettled | settle_worst | Row fails here |
|---|---|---|---|---|---|---|
| tt | 5.19 / 5.40 | 1.4 / -8.6, 7.0 / -2.1 | 50.3 / 36.5, 50.4 / 44.6 | 0 / 0, 0 / 0 | 0.11 | no |
| ss_cold | 2.86 / 2.93 | 2.4 / -8.2, 8.4 / -1.0 | 52.8 / 36.9, 50.0 / 48.1 | 0 / 0, 0 / 0 | 0.00 | yes |
| ss_hot | 3.41 / 3.53 | 2.2 / -8.4, 8.2 / -1.1 | 51.5 / 36.2, 49.6 / 46.5 | 0 / 0, 0 / 0 | 0.00 | yes |
| ff_cold | 5.69 / 5.85 | 1.3 / -8.4, 6.8 / -3.2 | 50.2 / 36.5, 50.2 / 43.4 | 0 / 0, 0 / 0 | 0.05 | no |
| ff_hot | 6.01 / 5.96 | 1.1 / -8.1, 6.3 / -3.4 | 47.8 / 35.6, 48.9 / 41.7 | 0 / 0, 0 / 0 | 0.06 | no |

One latch NMOS at twice its partner's width, tests/faults/sense_latch_nmos_doubled.patch:

| Corner | z, seeds 1 / 2 | vos mean A / B (mV) | vos sigma A / B (mV) | outside / unsettled | settle_worst | Row fails here |
|---|---|---|---|---|---|---|
| tt | 8.88 / 9.67 | 77.8 / 79.3, 68.5 / 70.8 | 6.5 / 5.2, 5.8 / 5.7 | 0 / 48, 0 / 48 | 6.52 | no |
| ss_cold | 4.03 / 4.49 | 42.8 / 44.1, 42.6 / 43.8 | 3.7 / 4.0, 3.6 / 3.9 | 0 / 0, 0 / 0 | 0.15 | yes |
| ss_hot | 4.70 / 5.19 | 59.9 / 61.4, 59.9 / 60.6 | 3.5 / 3.9, 3.5 / 3.6 | 0 / 0, 0 / 0 | 0.09 | yes |
| ff_cold | 13.01 / 13.64 | 52.4 / 54.1, 52.4 / 53.0 | 4.0 / 4.1, 3.8 / 3.8 | 0 / 0, 0 / 0 | 0.66 | no |
| ff_hot | 11.64 / 11.76 | 70.2 / 71.5, 69.2 / 69.6 | 5.2 / 5.8, 5.6 / 5.5 | 0 / 47, 0 / 42 | 2.05 | no |

The latch pair at minimum size fails the row at ss_cold and ss_hot, where z falls to about 3, and the faults check of the clean-clone CI run counted it caught. It does not meet the stricter bar. At tt and ff z stays between 5.2 and 6.0, because the mean dV there is 275 to 315 mV against an offset sigma of 36 to 53 mV. The smaller pair also lightens the amplifier node, so the read column gives a larger dV with the fault than without it.

The doubled latch NMOS is caught as well, in the same CI run, and misses only our stricter bar. It fails the row at ss_cold and ss_hot, where its offset of +43 to +61 mV takes z down to 4.0 to 5.2, but z stays at 8.9 to 9.7 at tt and 11.6 to 13.6 at ff. Every run completes with its figures. The copies settle at ss_cold, ss_hot and ff_cold. At tt all 48 copies and at ff_hot 42 to 47 of them miss the settling limit, by up to 6.5 times. The widened device keeps pulling its node while the floating tail recovers after SAE falls, so the split drifts through the whole settling time, which is 700 ps at 1.2 V against 2.2 ns at 0.9 V. Each such offset is reported moved away from zero by its largest drift, which puts the mean offset at +69 to +79 mV at tt and ff_hot, above the +43 to +54 mV of the corners where it settles. That is the amplifier reported with its bound, and z is still far above 5.0 there, since the mean dV is about three times the offset.

## CPU time

Each run is one ngspice process on one core, and the machine was shared with other work. The figures are the user and system CPU time of `signoff sim` for both seeds of a corner, post program included.

| Corner | zscore (CPU s) | zscore, latch pair at minimum (CPU s) | zscore, latch NMOS doubled (CPU s) | Offset bench (CPU s) |
|---|---|---|---|---|
| tt | 367 | 423 | 370 | 121 |
| ss_cold | 460 | 834 | 522 | 104 |
| ss_hot | 453 | 571 | 469 | 109 |
| ff_cold | 398 | 446 | 433 | 112 |
| ff_hot | 414 | 428 | 449 | 148 |

A run without a fault takes 184 to 230 s against the 2.5 core-minutes a run of the CPU budget (Squent architecture, CPU budget), and K = 24 is already the smallest K allowed. A faulted amplifier resolves more slowly, and the latch pair at minimum size took 417 s a run at ss_cold. The window copies hold 90% of the devices and cost their share at every time point of every decision. The levers we see are:
- fewer offset decisions (six decisions from +/- 150 mV leave a 4.7 mV bracket);
- a shorter settling time, which the 2 kohm lines make harder.

## Problems found

### In the deck, with cause and fix

- The doubled-NMOS fault stopped the deck on the settling check in earlier runs, and two causes made the split drift. The read pass of the offset copies was open during the amplifier precharge, since the isolation PWL turned on with the precharge although the comment said otherwise, so the resolved latch kicked the lines through the open pass. The pass now opens after the precharge, and because a 150 ps precharge then left 200 mV of split on the latch at tt, the precharge is 300 ps. The second cause belongs to the faulted amplifier itself. Its widened device pulls its node while the floating tail recovers. The deck does not stop on it. An unsettled copy's offset is moved away from zero by its drift, and the run completes and reports the amplifier with that bound. Without a fault the worst settling change is now 0.77 of its limit at tt and 0.32 or less at the other corners, and no copy was unsettled.
- The offset copies fed their 20 fF lines through 1 kohm while the comment and the offset bench say 2 kohm. They now use 2 kohm.
- The first decision and the window decision had no time limit. A latch that never split by 0.15 vdd, which a faulted amplifier may do, would have run the transient to its end and failed the run. Every decision now ends at a limit and decides by the sign of the split.
- C_bl was a constant of 29.4 fF from an AC of the schematic with estimated wires. With the extracted wires the read column's own figure is 58 to 62 fF on port A and 51 to 54 fF on port B, and the deck now measures it in every run.
- The read column's current was the peak over the window. That peak catches the cell reading on one port alone before the other wordline is up and the lag of the q node behind the wordline, and it put the mean dV 10 to 30% below the read column at ss_cold. It is now taken with both wordlines up, where q peaks.
- The read column's current was then taken at the instant where q peaks with both wordlines up. On port B at ss_cold that instant ran 11 to 19% above the mean current of the same stretch, and the model's mean dV of port B came to 0.82 of the pattern's dv_sae, outside the plan's 15%. The deck now divides the charge of the shared read by its duration, and the ratio is 0.86 and 0.87 there.

### In the circuits

- Each replica bitline couples about 8 fF to its replica wordline in the drawn array. The rising replica wordline lifts the replica bitline to about 1.36 V at tt before the replica cells pull it down, which lengthens the window. The estimated loads that the deck carried before had no such coupling.
- Each bitline couples 8.5 fF to its complement, so the complement follows the falling line. Together with the extracted wires and the shields this gives a differential C_bl of 60 fF (A) and 52 fF (B) at tt, against the 22 fF that the sizing notes of sq_precharge and sq_colmux assume.
- The amplifier differential grows more slowly than the bitline differential while the pass is open. In a two-copy run at tt with the waveforms written out, on the wires before the shields, the charge over the amplifier differential gave 71 fF (A) and 75 fF (B) where the bitline gave 47 fF and 54 fF. The window term of sigma_dV is therefore about 1.5 times what the amplifier sees, which errs on the safe side.
