# Read z-score deck

## Design

The zscore bench is a command bench, benches/zscore_bench.py, that runs three decks at once at the corner and sample that signoff gives it, merges their files into zscore_mc.txt and runs the zscore post program on it. Two decks are fixed-seed Monte Carlo runs of copies, and the third reads one nominal column. scripts/zscore_deck.py types out the three decks, benches/zscore_window.sp, benches/zscore_offset.sp and benches/zscore_column.sp, and the nominal copies of the read column's cells, benches/zscore_nominal.sp. The committed files must equal the script's output. The bench types the decks out again in its run folder, with signoff's corner header in place of their typical corner lines and the cells of $SIGNOFF_NETLIST in place of circuit/.

| Deck | Set | Copies | What one copy holds | Figure per copy |
|---|---|---|---|---|
| window | Cell current | 24 | One sq_cell8t holding 0 on q, both wordlines and all four bitlines at vdd, each bitline on its own source | ia_a, ia_b from the true bitline sources |
| window | Sensing window | 24 | One sq_repcol with its extracted replica wires and one replica path per port | t_a, t_b |
| column | Read column | 1, nominal | One window copy that also reads column 0 of the array through a row wordline, a column mux and an amplifier per port | C_bl, lag and dV at SAE per port |
| offset | Amplifier offset | 24 per port | One sq_sense with the load of the offset bench | vos_a, vos_b |

Every copy is a separate instance, so it draws its own mismatch. All three decks carry the corner's mismatch models and the sample's seed. Only the moments of each set enter the z-score, so the bench pairs copy k of one deck with copy k of the other in the file.

Both wordlines are high in the cell copies, so the two ports share the pull-down, which is the untracked same-row case. The operating point must leave every q below vdd/4, and the run stops with an error otherwise.

The replica path, zscore_window_path, takes sq_ctrl's replica lines from circuit/sq_ctrl.sp itself: the sections REPLICA WORDLINE, REPLICA TRIP, ISOLATION and SENSE ENABLE, today the NAND3 on the wordline enable, the trip inverters, the AND3 and INV4 of the isolation line, and the two AND3 allow gates, the A22OI and the INV2 of SAE. The selected half's select and the read inputs are tied to vdd and the other half's select to vss, the unselected half's isolation line is tied high, where it stays through a read, and the unselected half's isolation gates are left out. A change of those sections in sq_ctrl reaches the deck when `make netlists` types it out again. The nodesets of the AND3 and of the A22OI's output are written only while those instances are there. The path also carries sq_port's replica wordline driver and replica bitline load, a precharge with both sides on the line, the dummy mux pair and the dummy amplifier. The isolation line drives the read pass devices of eight columns and SAE drives eight amplifier tails. The wordline enable comes from a bench PWL with a 100 ps edge through an sg13g2_buf_2 on the bench supply. The window t runs from the replica wordline crossing vdd/2 rising to the selected isolation line crossing vdd/2 rising, where the read pass turns off.

The read column, zscore_column_copy, holds one replica column with both ports' paths, as a window copy does, and in each path a row wordline driver from the same enable, a precharge, the selected and the idle column mux, and an amplifier with the offset bench's load on its nodes. Its column holds 16 cells. Row 0 holds 0 and is read on both ports at once, and the other rows alternate. Zero-volt sources give row 0's read current on each port.

The amplifier copies take the offset bench's load on each node: the read pass device, the idle pass device of the other column, the DOUT gate input and 3 fF of wire. The DOUT gates are bit 0 of sq_ctrl's DOUT LATCHES section, taken from circuit/sq_ctrl.sp: the inverter on sa_t, whose output drives B1 of the a21oi, and the a21oi with sa_c on A1. The inverter that holds DOUT is left out and its net, A2 of the a21oi, is tied to vdd, so the copy carries no latch state (the note Sense amplifier, section "Design problems found"). The read column's amplifier nodes carry the same gates. Behind the pass device each line has 20 fF fed through 2 kohm from its source, as in benches/sense_offset.sp. The pair sits at vdd - 60 mV +/- dv/2, eight amplifiers share the drivers of sq_ctrl for isolation, SAE and amplifier precharge, and the sign of v(sa_t) - v(sa_c) after SAE gives the decision. vos is the dv at which the decision flips, positive when sa_t needs the higher voltage.

## Nominal read column

The read column fixes C_bl and the lag of every copy, so its own draw would move every copy's dV alike (see Lag below). It therefore runs without mismatch, in a deck of its own under the same corner header. The kit's mismatch models take an instance parameter mm_ok, and mm_ok=0 turns the draw off for that device. The product's cells carry no mm_ok, so the read column gets its own copies of its cells.

The generator takes each cell that the read column instantiates (sq_repcol, sq_cell8t, sq_cellrep, sq_wldrv, sq_precharge, sq_colmux, sq_sense and the kit gates sg13g2_buf_2, nand3_1, inv_1, and3_2, inv_4, and3_1, a22oi_1, inv_2 and a21oi_2), and every cell below them, from the product's netlists statement by statement. It adds mm_ok=0 to every MOS device, renames the subcircuit and its calls with the suffix _nominal, and changes nothing else. signoff drops a deck's own copies of the cells it lists, and the new names keep the copies out of that. The bench takes the cells from $SIGNOFF_NETLIST first, then circuit/ and the kit's sg13g2_stdcell.spice, as ngspice keeps a subcircuit's first definition, so a faulted cell reaches the read column too. The column's own lumped loads get mm_ok=0 as well. The window copies, the cell copies and the amplifier copies keep their mismatch.

A device with mm_ok=0 under the mismatch models gives the nominal models' current to the last digit (one sg13_lv_nmos, 0.3/0.13 um, at 1.2 V: 116.947 uA under both, against 122.574 uA for a drawn device under seed 3). In its own deck the read column gives the same figures at both seeds of a corner. While it shared the window deck's transient, its lag moved by up to 2.5 ps (ff_hot, port B) between seeds through the time steps that the copies chose.

## Loads

The control and predecode wires are those that scripts/netlist.py writes into circuit/sq_port.sp.

| Wire | fF |
|---|---|
| Isolation line and SAE of each path | 10.26 |
| Replica select line and the row's predecode line | 13.22 |

The wires of column 0, row 0 and the replica column come from the extracted array, build/extracted/sq_array.spice, made by `signoff extract signoff/squent_array.toml sq_array` after `make layout` on the redrawn array, whose complement lines and replica wordlines run on Metal4 (doc/notes/array-track-plan.md). We typed them into scripts/extracted_loads.py with their source named. Capacitance to nets that a copy does not hold (the neighbour column, the other rows' wordlines, cell nodes) and couplings under 0.1 fF go into the vss figure. Each net also carries the stub outside the array that circuit/sq_array_wires.sp holds, 1.0 fF on a bitline and 0.4 fF on a wordline.

| Net | To vss (fF) | To vdd (fF) | Stub (fF) |
|---|---|---|---|
| a_bl | 27.77 | 0.36 | 1.0 |
| a_blb | 30.77 | 0.09 | 1.0 |
| b_bl | 26.95 | 0.08 | 1.0 |
| b_blb | 35.72 | 0.04 | 1.0 |
| a_wl | 8.90 | 0.77 | 0.4 |
| b_wl | 8.48 | 2.06 | 0.4 |
| a_rbl | 25.83 | 1.64 | 1.0 |
| b_rbl | 27.16 | 0.30 | 1.0 |
| a_rwl | 28.87 | 0.75 | 0.4 |
| b_rwl | 28.34 | 1.18 | 0.4 |

| Coupling | fF |
|---|---|
| a_wl to b_wl | 8.65 |
| b_bl to b_blb | 0.81 |
| a_rwl to b_rwl | 0.66 |
| a_bl to a_blb | 0.65 |
| a_rbl to a_rwl | 0.56 |
| a_blb to b_bl | 0.41 |
| b_rbl to b_rwl | 0.38 |
| a_blb to b_blb | 0.29 |
| a_bl to b_blb | 0.24 |

Only the two wordlines of a row still couple strongly. Before the redraw each bitline coupled 8.5 fF to its own complement, so the complement followed the falling line and cost differential, and each replica bitline coupled about 8 fF to its replica wordline, which lifted it above vdd, by about 0.15 V at tt, before the replica cells pulled it down. The deck takes the neighbour column's lines as quiet and puts their coupling in the vss figure. It is 0.81 fF at most, between port B's true lines.

## Bitline capacitance

The bench carries no constant C_bl. Each run measures it on the nominal read column, per port: the charge that row 0's cell draws from the time its row wordline passes 90% of vdd to the time the isolation line starts to rise (10% of vdd), over the bitline differential gained in that time. This takes in the extracted wires with their coupling, the access drains, the precharge, both column muxes and the amplifier node behind the open read pass, at the corner of the run. The post program divides each port's cell currents by that port's C_bl.

At tt it comes to 60 fF on port A and 53 fF on port B (Results), against the 29.4 fF that the deck carried once from an AC of one schematic bitline with estimated wires. Those figures come from the first drawing, where it exceeded each true line's own capacitance, because the complement line followed the true one through their 8.5 fF coupling and the model needs the capacitance of the differential. On the redrawn array the pairs couple under 1 fF, and each line carries more capacitance to vss.

## Lag

The post program models each copy's differential at the amplifier as dV = I (t - lag) / C_bl. The read column fixes the lag per port: lag = T - dV_sa C_bl / I, where T is the column's own window, dV_sa its amplifier differential when its SAE crosses vdd/2, and I its cell current. The lag counts the row wordline's delay behind the replica's, its rise, the read pass lag and the pass turning off.

The current I must be taken as the copies take theirs, with both wordlines high. The deck takes the mean current from the time the later of the two row wordlines passes 90% of vdd to the time the isolation line starts to rise (10% of vdd), that is the charge the cell draws over that time divided by the time. Three other choices gave a biased lag:
- The peak of the current over the window ran 6 to 15% above the copies' mean at every corner in an earlier version of the deck, because q lags the wordline. At ss_cold, -40 C, a nominal cell on an ideal 200 ps wordline ramp peaks at 18.6 uA and settles at 17.2 uA.
- Before the later wordline is up, the cell reads on one port alone and draws about a quarter more (21.6 uA against 17.2 uA for that cell). A few tens of ps of skew between the column's two wordlines let the peak catch that.
- The current at the instant where the cell's q node peaks, after the later wordline is up, was the deck's choice until the cell's pull-ups grew to 0.20 um. On port B at ss_cold with mismatch it ran 11 to 19% above the mean current over the same stretch, and it put the model's mean dV of port B at 0.82 of the pattern's dv_sae. With the mean current the same seeds give 0.86 and 0.87.

The read column was one mismatch draw until the nominal column of this note. Its current and window then sat away from the copies' means by their own spread, which the lag corrects, since the model's mean dV is dV_sa times the copies' mean current over I, plus the copies' mean rate times the difference between the mean window and T. The lag itself also carried the column's draw, since the read pass, the amplifier and the row wordline driver of the column have mismatch as well, and that part moved every copy's dV alike. At ss_cold, with the 0.13 um pull-ups, samples 1 and 2 of `signoff sim signoff/squent.toml zscore --corner ss_cold` and four runs by hand with `--seed 3` to `--seed 6` gave these lags, all from schematic cells with the typed array wires. A hand run with the read column without mismatch gave 551 ps on port A and 559 ps on port B.

| Run | sample 1 | sample 2 | seed 3 | seed 4 | seed 5 | seed 6 |
|---|---|---|---|---|---|---|
| Lag A (ps) | 617 | 546 | 495 | 625 | 438 | 478 |
| Lag B (ps) | 647 | 632 | 581 | 602 | 597 | 515 |

Their spread is about 45 to 70 ps against a window less lag of about 490 ps, so one column's draw moved the mean dV by about 10% (port A at ss_cold: 141 mV with seed 1, 162 mV with seed 2). The z-score kept that shift in its mean and did not count it in sigma_dV. The nominal read column takes it out of the mean. The mismatch of the read path itself stays in sigma_t through the window copies, whose replica paths, trip, isolation and SAE gates all draw. The row wordline driver, read pass and amplifier of the read column have no copies of their own in the window set, so their draw is not a term of sigma_t. The amplifier's own mismatch is the offset set's.

To see whether that leaves the z-score optimistic, we ran the column deck by hand at ss_cold with its cells drawn: the deck of the bench with the product's cells in place of the nominal copies, under the corner header of sample 1 with seeds 1 to 20, one ngspice run each. Each run is one whole read of one column, cell, replica path, row driver, read pass and amplifier node all drawn.

| Figure, 20 draws | Port A | Port B |
|---|---|---|
| Lag, mean / sigma (ps) | 565 / 49 | 560 / 36 |
| Column dV at SAE, mean / sigma (mV) | 145 / 11.0 | 157 / 15.8 |
| Nominal column dV (mV) | 150.6 | 157.0 |
| Copies' sigma_dV, samples 1 and 2 (mV) | 22.1, 17.7 | 24.1, 20.7 |

The spread of a whole drawn read is 11 to 16 mV, under the copies' sigma_dV of 18 to 24 mV, so the z-score does not gain from leaving the read path's own devices out. The lag spreads by 36 to 49 ps, but most of that follows the column's own cell current and window and cancels in its dV. The copies treat r and t as independent and take r from the cell's current at the operating point, which spreads by 13% at ss_cold, and that sets the larger sigma_dV.

## Run

The window deck runs one transient from its operating point until every isolation line of both ports is above 0.6 vdd, watched by observers built from two-input minimums. The cell currents are read at its operating point and the windows at the pause. The column deck runs one transient until both ports' SAE are above 0.6 vdd and reads the column there. The read column sat in the window deck at first, where it held the copies about 0.8 ns past their isolation at ss_cold for its own SAE. The operating point needs nodesets on the stack and amplifier nodes of the replica path, because without them ngspice can fall back to gmin stepping, which drops the cell nodesets and leaves cells near q = 0.55 V or at q = vdd.

The offset deck takes seven bisection decisions from a bracket of +/- 150 mV, which leaves a bracket of 2.3 mV. The first decision starts from the operating point with the nodes at the bitline voltages, as in the offset bench. For each further one the run pauses once every latch has split by 0.15 vdd, the bitline sources move with `alter`, and a new cycle is laid after the pause: SAE off and amplifier precharge with the read pass off, then the read pass opens and the nodes settle through it, isolate and sense. Precharge and settling take 300 ps and 700 ps at 1.2 V and stretch as (1.2/vdd)^4 below that. Every decision also ends at a limit 2 ns (stretched the same way) after its SAE, and a latch that has not split by then is decided by the sign of its split.

Before the split the window copies sat in the same transient as the offset copies. They hold 90% of the devices, and ngspice solved them at every time point of all seven decisions, although the windows were read at the second. In their own deck they run once.

At each pause the offset deck checks that the offset SAE is high and measures how far the split at the start of isolation moved over the last third of the settling time, against 1 mV plus 5% of dv. A copy over that limit is not stopped on. Its offset is moved away from zero by the largest change seen and counted in vos_unsettled, so an amplifier that does not settle is reported with its bound.

Against the offset bench the method differs as follows:
- seven decisions from +/- 150 mV instead of twelve, for CPU time;
- pauses and `alter` instead of alterparam and reset, since reset expands the netlist again;
- sq_ctrl's INV4 drivers of isolation and amplifier precharge and its INV2 of SAE, each taken from circuit/sq_ctrl.sp, instead of bench BUF2s;
- a decision taken once every latch has split, rather than at a fixed time after SAE.

SAE follows the isolation by a bench delay instead of the A22OI, since that delay does not move the offset. The SAE driver is an inverter, so the bench drives its input with the complement of the old SAE waveform. The generator stops when one of the three drivers in sq_ctrl connects a net that the deck does not drive.

The largest step is 20 ps at 1.2 V and grows as (1.2/vdd)^2 in both decks. A deck fails with `zscore: error:` and exit status 1, and leaves no valid file, when a cell state is wrong, a replica wordline, isolation line or SAE never crosses vdd/2, the read column gives no capacitance or current, a transient runs to its end, an offset SAE stays low, or an offset bound never left the bracket. The bench then stops with `zscore_bench:` and exit status 1. It also stops when the corner header loads no mismatch models (the row runs only as samples), or when the header's process, supply or temperature differ from SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP.

## Files

The window deck writes zscore_window.txt, the column deck zscore_column.txt and the offset deck zscore_offset.txt. The bench checks every line of the three and merges them into zscore_mc.txt, version 3, which the post program reads as before. A wrong first line (a deck that stopped early leaves "incomplete run"), a head line out of order, a field that is not a finite number, an index out of order or a record count other than the copies line stops the bench.

| File | Lines |
|---|---|
| zscore_column.txt | squent-zscore-column 1, then cbl_a_f, cbl_b_f, lag_a_s, lag_b_s, column_dv_a_v, column_dv_b_v |
| zscore_window.txt | squent-zscore-window 2, then copies K, then K records of index, ia_a, ia_b, t_a, t_b |
| zscore_offset.txt | squent-zscore-offset 1, then copies K, then K records of index, vos_a, vos_b |
| zscore_mc.txt | squent-zscore-mc 3, the six lines of the column file, copies K, then K records of index, ia_a, ia_b, t_a, t_b, vos_a, vos_b |

## Figures

Besides their files the decks print these figures, and the bench prints them with the post program's.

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

The post program prints z, z_a, z_b, the dV and offset moments of each port, p_fail and yield_pct, column_dv_mv_a, column_dv_mv_b and the ratios dv_ratio_a and dv_ratio_b of each port's mean dV to the read column's dV_sa.

## Results

Each corner ran with `signoff sim signoff/squent.toml zscore --corner C --samples 2 --out build/runs/zscore_C` at commit 2db453e, samples 1 and 2 one after the other, each with its three decks at once. All figures come from the schematic cells with the array's wires from the extraction as typed capacitors. The vos and CPU cells give port A / port B and window / offset / column deck.

| Corner | Sample | z | z_a / z_b | dV mean (mV) | dV sigma (mV) | vos mean (mV) | vos sigma (mV) | Lag (ps) | C_bl (fF) | Column dV (mV) | CPU of the decks (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 15.16 | 15.16 / 15.32 | 235.3 / 244.9 | 14.9 / 15.4 | 0.98 / 0.49 | 4.14 / 4.17 | 167.5 / 168.8 | 59.8 / 52.7 | 224.0 / 235.6 | 25.1 / 15.8 / 1.8 |
| tt | 2 | 15.56 | 17.47 / 15.56 | 235.4 / 241.3 | 13.1 / 14.6 | 0.20 / 0.00 | 3.16 / 5.22 | 167.5 / 168.8 | 59.8 / 52.7 | 224.0 / 235.6 | 24.9 / 15.1 / 1.7 |
| ss_cold | 1 | 6.57 | 7.04 / 6.57 | 158.5 / 160.8 | 22.1 / 24.1 | 0.59 / 0.39 | 4.04 / 3.70 | 550.5 / 560.6 | 59.2 / 51.6 | 150.6 / 157.0 | 31.5 / 21.2 / 2.2 |
| ss_cold | 2 | 7.28 | 8.85 / 7.28 | 159.5 / 154.8 | 17.7 / 20.7 | 0.20 / 0.10 | 3.52 / 4.74 | 550.5 / 560.6 | 59.2 / 51.6 | 150.6 / 157.0 | 30.3 / 19.8 / 2.0 |
| ss_hot | 1 | 8.73 | 9.16 / 8.73 | 165.4 / 169.5 | 17.6 / 19.0 | 0.88 / 0.39 | 3.87 / 3.83 | 425.4 / 432.7 | 60.5 / 53.0 | 158.2 / 165.6 | 27.8 / 17.2 / 1.7 |
| ss_hot | 2 | 9.52 | 11.32 / 9.52 | 165.9 / 164.7 | 14.3 / 16.5 | 0.20 / -0.20 | 3.24 / 5.03 | 425.4 / 432.7 | 60.5 / 53.0 | 158.2 / 165.6 | 28.4 / 19.1 / 1.8 |
| ff_cold | 1 | 17.46 | 17.46 / 17.94 | 251.2 / 263.4 | 13.7 / 14.0 | 0.78 / 0.49 | 4.35 / 4.29 | 110.3 / 112.1 | 60.9 / 53.2 | 240.6 / 254.5 | 25.8 / 16.9 / 1.7 |
| ff_cold | 2 | 17.97 | 19.70 / 17.97 | 250.8 / 259.8 | 12.3 / 13.4 | 0.00 / 0.20 | 3.39 / 5.35 | 110.3 / 112.1 | 60.9 / 53.2 | 240.6 / 254.5 | 26.2 / 17.5 / 1.6 |
| ff_hot | 1 | 18.96 | 18.96 / 19.24 | 233.1 / 244.4 | 11.4 / 11.5 | 1.27 / 0.00 | 4.45 / 5.40 | 120.5 / 121.1 | 61.8 / 54.3 | 223.7 / 236.8 | 24.3 / 16.6 / 1.6 |
| ff_hot | 2 | 18.05 | 20.32 / 18.05 | 232.6 / 242.1 | 10.6 / 11.7 | -0.49 / 0.20 | 4.23 / 6.55 | 120.5 / 121.1 | 61.8 / 54.3 | 223.7 / 236.8 | 24.2 / 16.3 / 1.7 |

The lowest z is 6.57, at ss_cold with sample 1 on port B, above the row's 5.0. The read column gives the same lag, C_bl and dV at both samples of a corner. The two samples' mean dV agree within 3.9% on every port and corner, against the review's bound of 5%:

| Corner | Port A, samples 1, 2 (mV) | Difference (%) | Port B, samples 1, 2 (mV) | Difference (%) |
|---|---|---|---|---|
| tt | 235.3, 235.4 | 0.0 | 244.9, 241.3 | 1.5 |
| ss_cold | 158.5, 159.5 | 0.7 | 160.8, 154.8 | 3.9 |
| ss_hot | 165.4, 165.9 | 0.3 | 169.5, 164.7 | 2.9 |
| ff_cold | 251.2, 250.8 | 0.2 | 263.4, 259.8 | 1.4 |
| ff_hot | 233.1, 232.6 | 0.2 | 244.4, 242.1 | 1.0 |

The difference left is the two sets of 24 copies, whose mean current differs by the spread of a mean of 24: about 13% over the square root of 24, or 2.7%, at ss_cold. Port B at ss_cold has 16.95 and 16.27 uA for samples 1 and 2 (4.1%), the largest such gap, and gives the largest difference.

Against the pattern's dv_sae_mv on the extracted array from the clean-clone CI run of commit 0f26b65 (233, 155, 160, 268 and 237 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot), every port and sample's mean dV lies within 0.94 and 1.06 of it, inside the plan's 15%. Before the nominal read column the range was 0.86 to 1.06 (table below). The ratio of the copies' mean dV to the column's own dV (dv_ratio_a and dv_ratio_b) lies between 0.99 and 1.06. The copies' mean current, taken at the operating point with the bitlines at vdd, runs 2 to 7% above the nominal column's mean current over its shared read, and that sets most of it.

### With the new access chain

sq_ctrl now takes SAE from an a22oi of the isolation lines and an inv_2, and DOUT from an a21oi_2 latch. The window path and the read column take the new SAE gates from circuit/sq_ctrl.sp, and every amplifier copy and the read column's amplifiers carry the new DOUT gate inputs. At commit 128d643 each corner ran with `signoff sim signoff/squent.toml zscore --corner C --samples 2 -j 1 --out build/runs/zscore_C`, samples one after the other, on the schematic cells with the typed array wires. The columns are those of the first table.

| Corner | Sample | z | z_a / z_b | dV mean (mV) | dV sigma (mV) | vos mean (mV) | vos sigma (mV) | Lag (ps) | C_bl (fF) | Column dV (mV) | CPU of the decks (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 6.56 | 6.93 / 6.56 | 161.4 / 164.7 | 23.0 / 24.6 | -0.29 / -1.46 | 3.71 / 3.87 | 577.7 / 588.6 | 60.2 / 52.6 | 152.9 / 159.3 | 46.3 / 21.2 / 3.1 |
| ss_cold | 2 | 7.42 | 8.71 / 7.42 | 162.3 / 154.5 | 18.2 / 20.2 | -0.88 / 1.95 | 3.41 / 3.76 | 577.7 / 588.6 | 60.2 / 52.6 | 152.9 / 159.3 | 44.9 / 21.5 / 2.0 |
| ff_hot | 1 | 19.59 | 19.59 / 19.98 | 244.2 / 253.3 | 11.8 / 11.7 | -0.98 / -2.25 | 3.97 / 4.58 | 122.8 / 124.7 | 63.1 / 56.0 | 234.0 / 244.3 | 48.5 / 19.4 / 1.9 |
| ff_hot | 2 | 19.36 | 21.08 / 19.36 | 242.6 / 248.5 | 11.0 / 12.1 | -0.68 / 2.05 | 3.38 / 3.84 | 122.8 / 124.7 | 63.1 / 56.0 | 234.0 / 244.3 | 42.2 / 16.1 / 1.8 |

The lowest z is 6.56, at ss_cold with sample 1 on port B, against 6.57 at commit 2db453e, and read_z holds its 5.0 at both corners. Against the pattern's dv_sae_mv of the new control on the extracted array (155 mV at ss_cold and 242 mV at ff_hot, the note Access chain of the port control, section "Pattern figures"), every port and sample's mean dV lies within 1.00 and 1.06 of it. The read column gives the same lag, C_bl and dV at both samples. The two samples' mean dV agree within 0.7% on port A at both corners and within 1.9% on port B at ff_hot, but differ by 6.6% on port B at ss_cold (164.7 and 154.5 mV), over the review's bound of 5%, where the run at commit 2db453e had 3.9%. The difference is the two sets of 24 copies: their mean current on port B differs by 4.2% (16.95 and 16.27 uA) and their mean window less the lag by 2.3% (511 and 499 ps).

Against the run at commit 2db453e:
- C_bl grew by 1.0 to 1.7 fF on each port, from the wider DOUT gate inputs on the amplifier node behind the open read pass.
- The copies' window less the lag, the model's t, grew from 0.541 / 0.489 ns to 0.559 / 0.511 ns at ss_cold and from 0.138 / 0.129 ns to 0.148 / 0.138 ns at ff_hot (sample 1). The trip now drives the two AND3 allow gates of SAE where it drove one AND4 input, and the isolation line drives an A22OI input. We have not separated the two.
- The mean dV therefore moved by -0.2 to +2.4% at ss_cold and by +2.6 to +4.8% at ff_hot, and z by -0.01 and +0.14 at ss_cold and by +0.63 and +1.31 at ff_hot.
- A run of both samples took 141 CPU s at ss_cold and 132 CPU s at ff_hot (user and system time of `signoff sim` from /usr/bin/time, load average near 3), against 109 and 86 s. The window deck took 42 to 49 s against 24 to 32 s, since each window path now holds two AND3, an A22OI and an INV2 in place of an AND4 and a BUF4.

### With the new DOUT latch and SAE gates

`signoff sim signoff/squent.toml zscore --corner C --samples 2 -j 1` at commit e343b79, with the a22oi SAE gate in the window path and the DOUT latch with its mirror on the amplifier copies and the read column. Schematic cells with the array's wires from the extraction as typed capacitors.

| Corner | z, samples 1 / 2 | Port A mean dV, samples 1, 2 (mV) | Difference (%) | Port B mean dV, samples 1, 2 (mV) | Difference (%) |
|---|---|---|---|---|---|
| tt | 12.79 / 13.77 | 232.9, 231.8 | 0.5 | 241.4, 235.1 | 2.7 |
| ss_cold | 6.57 / 7.39 | 156.8, 157.6 | 0.5 | 159.4, 149.5 | 6.6 |
| ss_hot | 8.79 / 9.61 | 163.4, 163.8 | 0.2 | 167.5, 160.0 | 4.7 |
| ff_cold | 17.43 / 17.81 | 249.1, 248.3 | 0.3 | 259.2, 253.6 | 2.2 |
| ff_hot | 18.17 / 18.96 | 232.4, 230.8 | 0.7 | 240.4, 235.8 | 2.0 |

Port B at ss_cold now misses the 5% that review finding M2 asks, where the commit before the latch change gave 3.9%. The read column is nominal and gives the same lag to both samples, so what is left is the two sets of 24 copies. Their mean current on port B differs by 4.2% at ss_cold, against a spread of the difference of about 13% times the square root of 2/24, or 3.8%, so a gap above 5% is no outlier. The latch change moved the window less lag of the two sets by different amounts, which took the gap from 3.9 to 6.6%. Holding 5% at every corner with confidence would take about four times the copies. We list it in signoff/pending.

### With a mismatched read column

The single deck with a mismatched read column ran in the clean-clone CI run of commit a6def55 (0.20 um pull-ups, the read column's current as its mean over the shared read). All figures come from the schematic cells with the array's wires from the extraction as typed capacitors, and the last column from the pattern on the extracted array in the same CI run.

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

dv_ratio_a and dv_ratio_b are each port's mean dV over the read column's dV_sa from the same run. With the mismatched read column they stayed between 0.89 and 1.04 at every corner and seed, and with the nominal one they lie between 0.99 and 1.06, inside the goal of 0.85 to 1.15 that we propose for the configuration. The ratio is near 1 by construction, apart from the read column's own draw of current and window. It guards the bench itself. A lag left out of the post program takes it to about 2, and the peak current of the read column, our first choice, took it down to 0.70 at ss_cold.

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

The figures are the user and system CPU time of `signoff sim` for both samples of a corner as /usr/bin/time reports it, decks and post program included, on a machine shared with other work.

| Corner | Single deck, both samples (CPU s) | Three decks, both samples (CPU s) | Three decks, a run (core-minutes) |
|---|---|---|---|
| tt | | 86 | 0.72 |
| ss_cold | 385 | 109 | 0.91 |
| ss_hot | | 98 | 0.81 |
| ff_cold | | 91 | 0.76 |
| ff_hot | | 86 | 0.72 |

The single deck ran at ss_cold in the same session, from commit 107835a with `signoff sim signoff/squent.toml zscore --corner ss_cold --samples 2 -j 2 --out build/runs/before_zscore_ss_cold`, at 3.2 core-minutes a run. The three decks ran as in Results. A run now costs 0.7 to 0.9 core-minutes against the 2.5 of the aim, about a quarter of the single deck, and takes about 30 s of wall time with its three decks at once. The window deck holds about 60% of a run's CPU, the offset deck 35 to 40% and the column deck 4%. The two-deck form, with the read column in the window deck, cost 126 s for both samples at ss_cold.

The table below comes from the earlier single deck, each run one ngspice process on one core, for the faults and the offset bench.

| Corner | zscore (CPU s) | zscore, latch pair at minimum (CPU s) | zscore, latch NMOS doubled (CPU s) | Offset bench (CPU s) |
|---|---|---|---|---|
| tt | 367 | 423 | 370 | 121 |
| ss_cold | 460 | 834 | 522 | 104 |
| ss_hot | 453 | 571 | 469 | 109 |
| ff_cold | 398 | 446 | 433 | 112 |
| ff_hot | 414 | 428 | 449 | 148 |

## Problems found

### In the deck, with cause and fix

- With the SAE gates of the new access chain (an a22oi over two and3 allow gates), the window deck's operating point at ss_hot failed to converge for seed 1 in the clean-clone CI run of commit bda7fb4, fell to gmin stepping, and left cell copy 1 holding q at 0.40 V, so the deck stopped on its check. Nodesets on the allow outputs alone moved the failure to seed 2 (q at 0.45 V). The window path now carries nodesets on the allow outputs and on the inner nodes of the a22oi and both and3 gates, at their idle levels, and all ten runs of the five corners converge directly (`signoff sim signoff/squent.toml zscore --corner C --samples 2` at commit e343b79).
- When sq_ctrl changed its access chain, the amplifier copies and the read column still carried a DOUT NAND2 input on each node, and the offset drivers still typed out the BUF4 of SAE, both copies of cells that sq_ctrl no longer has. The generator now takes the DOUT gates of bit 0 and the three offset drivers from circuit/sq_ctrl.sp and stops when their connections differ from what the deck drives, so the next change of those cells reaches the decks through `make netlists` or stops it.

- The doubled-NMOS fault stopped the deck on the settling check in earlier runs, and two causes made the split drift. The read pass of the offset copies was open during the amplifier precharge, since the isolation PWL turned on with the precharge although the comment said otherwise, so the resolved latch kicked the lines through the open pass. The pass now opens after the precharge, and because a 150 ps precharge then left 200 mV of split on the latch at tt, the precharge is 300 ps. The second cause belongs to the faulted amplifier itself. Its widened device pulls its node while the floating tail recovers. The deck does not stop on it. An unsettled copy's offset is moved away from zero by its drift, and the run completes and reports the amplifier with that bound. Without a fault the worst settling change is now 0.77 of its limit at tt and 0.32 or less at the other corners, and no copy was unsettled.
- The offset copies fed their 20 fF lines through 1 kohm while the comment and the offset bench say 2 kohm. They now use 2 kohm.
- The first decision and the window decision had no time limit. A latch that never split by 0.15 vdd, which a faulted amplifier may do, would have run the transient to its end and failed the run. Every decision now ends at a limit and decides by the sign of the split.
- C_bl was a constant of 29.4 fF from an AC of the schematic with estimated wires. With the extracted wires the read column's own figure is 58 to 62 fF on port A and 51 to 54 fF on port B, and the deck now measures it in every run.
- The read column's current was the peak over the window. That peak catches the cell reading on one port alone before the other wordline is up and the lag of the q node behind the wordline, and it put the mean dV 10 to 30% below the read column at ss_cold. It is now taken with both wordlines up, where q peaks.
- The read column's current was then taken at the instant where q peaks with both wordlines up. On port B at ss_cold that instant ran 11 to 19% above the mean current of the same stretch, and the model's mean dV of port B came to 0.82 of the pattern's dv_sae, outside the plan's 15%. The deck now divides the charge of the shared read by its duration, and the ratio is 0.86 and 0.87 there.

- The read column was one mismatch draw, and its draw entered the lag and so every copy's dV alike, as a bias of the mean rather than a term of sigma_dV. Port A's mean dV at ss_cold was 141 mV with seed 1 and 162 mV with seed 2. The read column now runs on nominal copies of its cells, and the two seeds' mean dV agree within 3.8% at every corner and port (Results).
- The window copies, 90% of the devices, were solved at every time point of all seven offset decisions, although their windows were read at the second. A run cost 3.2 core-minutes at ss_cold. They now run once in a deck of their own, beside the offset deck, and a run costs under a core-minute.
- In the first form of the split the nominal read column sat in the window deck, whose transient then waited about 0.8 ns past the copies' isolation at ss_cold for the column's SAE. The column now has its own deck, which costs 2 s.

### In the circuits

- In the first drawing each replica bitline coupled about 8 fF to its replica wordline. The rising replica wordline lifted the replica bitline to about 1.36 V at tt before the replica cells pulled it down, which lengthened the window. The estimated loads that the deck carried before had no such coupling, and the redrawn array has under 1 fF.
- In the first drawing each bitline coupled 8.5 fF to its complement, so the complement followed the falling line. Together with the extracted wires and the shields this gives a differential C_bl of 60 fF (A) and 52 fF (B) at tt, against the 22 fF that the sizing notes of sq_precharge and sq_colmux assume.
- The amplifier differential grows more slowly than the bitline differential while the pass is open. In a two-copy run at tt with the waveforms written out, on the wires before the shields, the charge over the amplifier differential gave 71 fF (A) and 75 fF (B) where the bitline gave 47 fF and 54 fF. The window term of sigma_dV is therefore about 1.5 times what the amplifier sees, which errs on the safe side.
