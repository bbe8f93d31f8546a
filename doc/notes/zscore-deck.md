# Read z-score deck

## Design

benches/zscore.sp is one fixed-seed Monte Carlo run that writes zscore_mc.txt for the zscore post program. It holds three independent sets of K = 24 copies, each a separate instance, so every copy draws its own mismatch.

| Set | Copies | What one copy holds | Figure per copy |
|---|---|---|---|
| Cell current | 24 | One sq_cell8t holding 0 on q, both wordlines and all four bitlines at vdd, each bitline on its own source | ia_a, ia_b from the true bitline sources |
| Sensing window | 24 | One sq_repcol with its replica wire loads and one replica path per port | t_a, t_b |
| Amplifier offset | 24 per port | One sq_sense with the load of the offset bench | vos_a, vos_b |

Both wordlines are high in the cell copies, so the two ports share the pull-down, which is the untracked same-row case. The operating point must leave every q below vdd/4, and the run stops with an error otherwise.

The replica path, zscore_window_path, copies sq_ctrl's replica cells line by line: the NAND3 on the wordline enable, the trip inverters, the AND3 and INV4 of the isolation line and the AND4 and BUF4 of SAE. The select and read inputs sit at vdd, and the unselected half's isolation line is tied high, where it stays through a read. The path also carries sq_port's replica wordline driver and replica bitline load, a precharge with both sides on the line, the dummy mux pair and the dummy amplifier. The isolation line drives the read pass devices of eight sq_colmux and SAE drives eight sq_sense tails. The wordline enable comes from a bench PWL with a 100 ps edge through an sg13g2_buf_2 on the bench supply. The window t runs from the replica wordline crossing vdd/2 rising to SAE crossing vdd/2 rising.

The amplifier copies take the offset bench's load on each node: the read pass device, the idle pass device of the other column, a DOUT NAND input with its other input high and 3 fF of wire. The bitline pair sits at vdd - 60 mV +/- dv/2, eight amplifiers share the drivers of sq_ctrl for isolation, SAE and amplifier precharge, and the sign of v(sa_t) - v(sa_c) after SAE gives the decision. vos is the dv at which the decision flips, positive when sa_t needs the higher voltage.

## Bitline capacitance

C_bl came from an AC of one loaded port A true bitline at 1 MHz, biased at vdd, tt, 1.2 V, 27 C, with the read pass on and the amplifier precharge off. It is 29.4 fF and moves by less than 1% between vdd and vdd - 0.1 V. The deck carries it as `.param cbl` and writes it as cbl_f.

| Part | fF |
|---|---|
| Wire and neighbour coupling (sq_array_wires) | 8.4 |
| 16 access drains | 4.1 |
| Precharge and equalizer | 1.1 |
| Read and write pass devices of both muxes on the amplifier | 4.2 |
| sq_sense node through the on read pass device | 11.6 |
| Total | 29.4 |

## Run

The deck runs two transients. Transient 1 reads port A's replica wordline and transient 2 port B's, from the same 24 replica columns, with the idle port held precharged. The cell currents are read at the operating point of transient 1. The operating point needs nodesets on the stack and amplifier nodes of the replica path, because without them ngspice can fall back to gmin stepping, which drops the cell nodesets and leaves cells near q = 0.55 V or at q = vdd.

The offset takes seven bisection decisions from a bracket of +/- 100 mV, which leaves a bracket of 1.56 mV. Transient 1 takes four and transient 2 three. The first decision of each transient starts from the operating point with the nodes at the bitline voltages, as in the offset bench. For each further one the run pauses when every latch has split by 0.15 vdd, the bitline sources move with `alter`, and a new cycle is laid after the pause: precharge, settle through the read pass, isolate and sense. Precharge and settling take 150 ps and 500 ps at 1.2 V and stretch as (1.2/vdd)^4 below that. At each pause the deck checks that the offset SAE is high and that the split at the start of isolation moved by less than 1 mV plus 5% of dv over the last third of the settling time.

Against the offset bench the method differs as follows:
- seven decisions from +/- 100 mV instead of twelve from +/- 150 mV, for CPU time;
- pauses and `alter` instead of alterparam and reset, since reset expands the netlist again;
- no 20 fF bench bitline behind 2 kohm, so that the nodes settle quickly between decisions;
- sq_ctrl's INV4 and BUF4 drivers instead of bench BUF2s, which also restore the nodes quickly;
- a decision taken once every latch has split, rather than at a fixed time after SAE.

SAE follows the isolation by a bench delay instead of the AND4, since that delay does not move the offset. Two gaps, 130 and 400 ps, gave the same offsets within one bracket on 48 copies.

Every transient pauses through `stop when` as soon as its work is done, watched by observers built from two-input minimums. The largest step is 20 ps at 1.2 V and grows as (1.2/vdd)^2. Against a run at 2 ps and reltol 1e-5, this reads t about 2% long at tt, with 0.4 ps of noise between copies. A run fails with `zscore: error:` and exit status 1, and leaves no valid file, when a cell state is wrong, a replica wordline or SAE never crosses vdd/2, a transient runs to its end, an offset SAE stays low, the nodes were still moving, or an offset bound never left the bracket.

Besides the file the deck prints these figures.

| Figure | Meaning |
|---|---|
| copies | K |
| settle_worst | Largest settling change over its limit |
| cbl_ff | C_bl |
| ia_a_mean_ua, ia_a_sigma_ua, ia_b_mean_ua, ia_b_sigma_ua | Cell read current per port |
| t_a_mean_ps, t_a_sigma_ps, t_b_mean_ps, t_b_sigma_ps | Sensing window per port |
| vos_a_mean_mv, vos_a_sigma_mv, vos_b_mean_mv, vos_b_sigma_mv | Amplifier offset per port |

## Results

Each corner ran with seeds 1 and 2. The post program gave the z-scores and the bitline differential, and the deck the rest. dV is r t with r = I/C_bl, so it is the linear estimate of the post program, not a simulated bitline.

| Corner | Seed | z | z_a | z_b | dV_a mean / sigma (mV) | dV_b mean / sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 1 | 16.60 | 16.60 | 16.94 | 1354 / 81.4 | 1329 / 78.2 |
| tt | 2 | 17.73 | 19.03 | 17.73 | 1357 / 71.2 | 1308 / 73.6 |
| ss_cold | 1 | 6.86 | 7.47 | 6.86 | 984 / 131.6 | 960 / 139.7 |
| ss_cold | 2 | 7.90 | 9.56 | 7.90 | 1005 / 105.0 | 920 / 116.3 |
| ss_hot | 1 | 9.21 | 9.75 | 9.21 | 944 / 96.7 | 924 / 100.0 |
| ss_hot | 2 | 10.43 | 12.22 | 10.43 | 956 / 78.1 | 894 / 85.6 |
| ff_cold | 1 | 19.54 | 19.54 | 20.51 | 1492 / 76.2 | 1467 / 71.3 |
| ff_cold | 2 | 21.01 | 21.66 | 21.01 | 1495 / 68.9 | 1449 / 68.7 |
| ff_hot | 1 | 21.89 | 21.89 | 23.87 | 1366 / 62.2 | 1343 / 55.9 |
| ff_hot | 2 | 23.14 | 23.61 | 23.14 | 1363 / 57.6 | 1327 / 57.1 |

| Corner | Seed | ia_a (uA) | ia_b (uA) | t_a (ps) | t_b (ps) | vos_a (mV) | vos_b (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 76.1 / 4.51 | 74.8 / 4.33 | 523 / 5.4 | 522 / 5.5 | -0.52 / 4.16 | -1.56 / 4.56 |
| tt | 2 | 76.3 / 3.86 | 73.6 / 4.09 | 523 / 7.2 | 523 / 4.5 | 0.00 / 3.88 | -0.98 / 4.80 |
| ss_cold | 1 | 17.4 / 2.29 | 17.0 / 2.44 | 1667 / 34.7 | 1665 / 33.4 | -0.78 / 3.83 | -1.17 / 4.38 |
| ss_cold | 2 | 17.7 / 1.81 | 16.3 / 2.04 | 1666 / 37.6 | 1663 / 26.2 | -0.26 / 3.44 | -0.72 / 4.99 |
| ss_hot | 1 | 20.4 / 2.06 | 20.0 / 2.14 | 1362 / 21.4 | 1360 / 20.7 | -0.59 / 3.86 | -1.50 / 4.63 |
| ss_hot | 2 | 20.7 / 1.65 | 19.3 / 1.84 | 1361 / 24.7 | 1360 / 16.0 | -0.13 / 3.60 | -0.85 / 4.69 |
| ff_cold | 1 | 125.0 / 6.28 | 123.2 / 5.86 | 351 / 3.3 | 350 / 3.4 | -0.46 / 4.61 | -1.69 / 4.85 |
| ff_cold | 2 | 125.4 / 5.52 | 121.5 / 5.68 | 350 / 4.8 | 351 / 2.7 | 0.00 / 4.10 | -1.11 / 4.83 |
| ff_hot | 1 | 104.3 / 4.65 | 102.9 / 4.17 | 385 / 3.6 | 384 / 3.7 | -0.65 / 5.11 | -1.82 / 5.39 |
| ff_hot | 2 | 104.3 / 4.17 | 101.6 / 4.27 | 384 / 5.2 | 384 / 3.6 | 0.07 / 4.77 | -0.85 / 4.62 |

Each cell gives mean / sigma, with sigma the sample standard deviation of the 24 copies.

The worst corner is ss_cold with z = 6.86 (seed 1), above the specification's 5.0 and under the design target of 7 (Squent architecture, Budgets). Its cell current spreads by 13%, against 6% at tt, and that spread sets z at every corner: sigma_dV is almost all mu_t sigma_r, and an offset sigma of 3.4 to 5.4 mV adds little to a sigma_dV of 56 to 140 mV. The offset sigma agrees with the offset bench, which gave 3.9 to 5.7 mV over the corners.

## Checks

Error paths were run on a two-copy version of the deck. A cell started at q = vdd, a wordline enable that never rises and an offset bracket of +/- 3 mV each ended the run with `zscore: error:` and exit status 1, and left the file reading "incomplete run", which the post program rejects.

We checked the planted amplifier fault with a private copy of sq_sense whose xn_t is drawn at 8 um, at tt with seed 1. The run stops at decision 3 with the nodes still moving at 1.5 times the limit, so the deck fails and no z is written. The widened device pulls its node while the tail recovers after SAE falls, and the split drifts by up to about 10 mV during settling. With the settling check lifted in a further private copy, the same run gives an offset of +57.4 mV on port A and +57.7 mV on port B, about 10 mV above the offset bench's +47.8 mV for this fault, and z = 15.9 against 16.6 without the fault. The fault therefore does not bring z below 1, or even below 5, while the sensing window is as long as it is now (see below).

## CPU time

Each run is one ngspice process on one core. The tt run with seed 1 ran alone and took 235 s. The other nine shared the machine two at a time and took 252 to 309 s, ss_cold being the slowest. At tt about 40 s go to expanding and parsing the netlist (some 11,600 instances of the kit's MOS subcircuit at about 3.5 ms each), about 15 s to each of the two operating points, and the rest to some 600 time points at about 0.07 s per Newton iteration.

This is above the 2.5 core-minutes a run of the CPU budget (Squent architecture, CPU budget), and K = 24 is already the smallest K allowed. The window copies hold 90% of the devices, and each of them costs its share at every time point of every decision. The levers we see are:
- fewer offset decisions, at about 25 s each (six decisions from +/- 100 mV leave a 3.1 mV bracket);
- both ports' windows in one transient with a pause between the reads, which saves one operating point (about 15 s);
- a shorter settling time with a looser settling limit, at about 20 s per 100 ps at tt (400 ps left the split moving by up to 1.4 mV, see below).

## Problems found

### In the circuits

- The sensing window is long against the cell current. With the DC cell current and C_bl, r t reaches 110 mV in about 40 ps at tt, and the window is 518 ps. Nominal at tt, the replica wordline crosses vdd/2 at 507 ps, the replica bitline at 570 ps, trip rises at 614 ps, read_on0 falls at 742 ps, read_b0 rises at 787 ps, sae_early at 940 ps and SAE at 1025 ps. Of the 518 ps window, 411 ps run from the trip to SAE. The INV4 on the isolation line drives 16 um of pass device gates, and the single-strength AND4 then drives the BUF4. r t comes to 1.35 V at tt and 0.98 V at ss_cold, above the supply, so it is not the differential that the amplifier sees. The post program's linear dV overstates the differential, and z reduces to about mu_r/sigma_r.
- C_bl is 29.4 fF, against the 22 fF that the sizing notes of sq_precharge and sq_colmux assume. The amplifier node alone adds 11.6 fF through the on pass device. The replica bitline carries the same amplifier load, so the replica timing tracks it.
- As a consequence the planted sense amplifier fault, about +48 mV at tt, moves z by 4% and cannot fail the read z-score row through z.

### In the deck, with cause and fix

- First runs left some cells at q = 0.55 V or at vdd. The operating point did not converge directly and fell back to gmin stepping, which drops nodesets. Nodesets on the stack nodes of the replica path fixed it for the first amplifier, and those on its amplifier nodes were needed once the amplifier changed. The q check catches a repeat.
- The first complete version took 412 s at tt. Each decision had a transient of its own, and each operating point cost about 25 s, because ngspice clears a matrix row for every nodeset by scanning all 37,000 nodes in each nodeset iteration. One 48-input min() in a B source cost more than its devices, since its derivatives grow with the square of its width. alterparam with reset was not used, because reset expands the netlist again (about 40 s at K = 24). The decisions now run inside the two window transients with pauses, the bitline sources move with alter, and the observers are two-input min() trees.
- At ss_cold the first amplifier cycle, 150 ps of precharge and 300 ps of settling, left the latches split, and decision 2 read the decision before it. The offset SAE check stopped the run. The cycle now stretches as (1.2/vdd)^4 and every decision checks its settling.
- At tt with 400 ps of settling, the split still moved by up to 1.4 mV in the second transient, because the tail recovers slowly after SAE falls. 500 ps keeps the change at 0.43 of the limit or less at every corner.
