# Squent

Squent is a 32-word by 8-bit true dual-port SRAM macro on IHP SG13G2. Both ports read and write at 50 MHz from 0.9 to 1.32 V and from -40 to 125 C. Each port times its own read with a replica bitline, and the replica cells are dual-port cells whose pull-downs are shared between the ports exactly as in the array, so a row read on both ports and its replica slow down together.

The macro is hand-written SPICE on the kit's low-voltage MOS devices, with the control built from sg13g2_stdcell transistor netlists. The array of 16 x 16 cells and its replica column is drawn by a klayout.db script and simulated from its extraction. The periphery is not drawn and is simulated from its schematics with estimated wire loads.

## Block diagram

```
            A_WL[15:0]                                B_WL[15:0]
 A port  +-----------+  +--------------------------+  +-----------+  B port
 ctrl -->| row dec A |->| 16 x 16 8T cells  | rep  |<-| row dec B |<-- ctrl
         +-----------+  | (sq_array)        | col  |  +-----------+
                        +--------------------------+
            A_BL/BLB[15:0], A_RBL  |  | B_BL/BLB[15:0], B_RBL
         +------------------------------+ +------------------------------+
         | A: precharge, 2:1 mux, 8 SA, | | B: precharge, 2:1 mux, 8 SA, |
         |    8 write drivers, ctrl     | |    8 write drivers, ctrl     |
         +------------------------------+ +------------------------------+
              A_DIN A_DOUT A_ADDR             B_DIN B_DOUT B_ADDR
```

ADDR[4:1] selects the row and ADDR[0] the mux half. Bit b of a word lives in column 2b + ADDR[0].

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | One supply for array and periphery, 0.9 to 1.32 V |
| A_CLK, B_CLK | in | Port clocks, rising edge, independent |
| A_EN, B_EN | in | Access this cycle |
| A_WE, B_WE | in | 1 write, 0 read |
| A_ADDR[4:0], B_ADDR[4:0] | in | Row in [4:1], mux half in [0] |
| A_DIN[7:0], B_DIN[7:0] | in | Write data |
| A_DOUT[7:0], B_DOUT[7:0] | out | Read data, held until the next read of that port |

A write does not change DOUT. DOUT is unknown from power-up to the first read. A read and a write of one address on the two ports in overlapping cycles return undefined data.

## Results

The limits are the specification's, except the rows marked as the project's own. "Extracted" figures come from the clean-clone `.ci/run` of commit 1ffe9bf, `signoff run` on both configurations, with sq_array simulated from the extraction of its drawn layout (capacitance only) and the periphery from its schematics. "Before the redraw" is the ss_cold column of the clean-clone `.ci/run` of commit e343b79, with the first drawing of the array and its 0.30/0.13 um access devices, except the replica rows, whose figures come from the read slice at ss_cold of the review of the third landing. signoff's own table marks every row "met on the schematic", since the periphery has no layout.

| Figure | Limit | Before the redraw, ss_cold | Extracted tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Pattern errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Read bits compared | at least 128 | 232 | 232 | 232 | 232 | 232 | 232 |
| Clock to DOUT (ns) | at most 8 at 0.9 V | 4.89 | 1.50 | 4.80 | 3.95 | 0.99 | 1.10 |
| dV at SAE, same-row reads (mV) | at least 90 | 153 | 301 | 203 | 206 | 339 | 281 |
| Idle wordline peak (mV) | at most 50 | 0.0003 | 0.002 | 0.0001 | 0.023 | 0.002 | 0.52 |
| Supply current, both ports reading (uA) | at most 350 at tt | 189 | 300 | 212 | 217 | 341 | 378 |
| Read z-score, worse port and seed | at least 5.0 | 6.57 | 16.50 | 8.19 | 10.98 | 21.13 | 22.05 |
| RSNM mean / sigma, 50 samples | at least 5 | 29.0 | 28.9 | 33.4 | 26.3 | 27.6 | 10.8 |
| RSNM mean (mV) | at least 0 | 204 | 177 | 198 | 149 | 174 | 70 |
| Isolation past VDD - abs(V_tp) to SAE past V_tn (ps) | at least 0 | 454 | 106 | 445 | 323 | 65 | 56 |
| Row closed to precharge (ps) | at least 0 | 590 | 823 | 2197 | 2099 | 539 | 721 |
| Write overlap over three flip times | at least 1 at ss | 4.21 | 3.15 | 2.83 | 2.98 | 3.10 | 3.29 |
| SAE to release over three resolve times | at least 1 at ff | 2.96 | 5.51 | 5.52 | 5.29 | 5.31 | 4.96 |
| Replica bitline above VDD (mV) | at most 50 (own row) | 125 | 36.4 | 30.2 | 27.6 | 40.9 | 36.2 |
| Replica bitline below ground (mV) | at most 50 (own row) | 234 | 13.4 | 27.3 | 12.1 | 13.2 | 4.9 |
| Amplifier offset sigma, 32 copies, worse seed (mV) | at most 8.8 (own row) | 4.14 | 4.33 | 4.14 | 4.13 | 4.38 | 4.63 |
| Amplifier mean offset, worse seed (mV) | within 3 of 0 (own row) | -0.29 | 0.24 | -0.29 | 0.22 | 0.33 | 0.57 |
| Standby current of the array (uA), stretch | at most 5 at ff_hot | 3.34 at ff_hot |  |  |  |  | 4.79 |
| Model access against the transistors (%) | at most 10 | 0.57 | 0.33 | 0.07 | 0.04 | 0.22 | 0.27 |
| Model read z-score, stretch record |  | 6.57 | 16.50 | 8.19 | 10.98 | 21.13 | 22.05 |

The clock to DOUT is judged at the slow corners, the supply current at tt and the write and release ratios at the corners named, and the other corners are printed for reference. The redraw moved each complement line to Metal4, so the pairs no longer lose a fifth of their split to each other, and the cell's access devices are now 0.48/0.13 um for the read below 0.9 V. dV at SAE at ss_cold rose from 153 to 203 mV and read_z there from 6.57 to 8.19. The access at ss_cold is 4.80 ns, short of the 4.5 ns aim, which stands in signoff/pending. The supply current at tt rose by 32 uA with the larger cell current and the heavier bitlines. The row closes earlier before precharge and busy is released later, since precharge waits for the replica wordline, whose fall is now limited (doc/notes/replica-excursion.md). The largest dV over the smallest is 339/203 = 1.67, under the stretch bound of 2.0 but over the redraw's aim of 1.6, which stands in signoff/pending (doc/notes/cell-low-supply-sizing.md).

The model's figures come from the model bench of the same run. It compares the model with a five-cycle read of the macro on the extracted array and takes its read margin from the zscore bench's own decks at seed 1, so its z equals the zscore bench's sample 1 (doc/notes/model.md). The self-test controller's bench around the model gave 0 failures and 0 unknown outputs after reset in 3202 cycles a run, and its flow a setup slack of 13.19 ns, a hold slack of 0.121 ns and no route violation at the slow and fast corners with a 5% derate (doc/notes/flow.md, doc/notes/self-test.md). The datasheet is doc/datasheet.md.

In the standby bench of the CI run at ff_hot, array extracted, the array draws 4.79 uA out of its own ground and the whole macro 15.6 uA. The wider access devices and pull-downs leak more than the old ones (3.34 uA), and the stretch bound of 5 uA set how wide they could be (doc/notes/cell-low-supply-sizing.md).

The z-score takes its moments from 24 copies each of cell current, sensing window and amplifier offset per run, two seeds per corner, and its lag and C_bl from a nominal read column (doc/notes/zscore-deck.md). Its mean dV against the pattern's dv_sae (same CI run):

| Corner | Pattern dv_sae (mV) | zscore mean dV, port A, seeds 1 and 2 (mV) | port B (mV) | Largest gap between seeds | Lowest ratio to dv_sae | Highest ratio |
|---|---|---|---|---|---|---|
| tt | 301 | 326.0, 328.3 | 324.4, 318.5 | 1.8% | 1.06 | 1.09 |
| ss_cold | 203 | 211.3, 217.3 | 211.3, 202.3 | 4.5% | 1.00 | 1.07 |
| ss_hot | 206 | 224.0, 227.8 | 223.0, 215.9 | 3.3% | 1.05 | 1.11 |
| ff_cold | 339 | 348.8, 351.9 | 346.6, 341.9 | 1.4% | 1.01 | 1.04 |
| ff_hot | 281 | 300.0, 301.8 | 297.9, 294.5 | 1.1% | 1.05 | 1.07 |

Every port and seed lies within 11% of the pattern's figure, inside the plan's 15%, and the two seeds agree within 5% at every corner and port.

### Drawn array

| Item | Value |
|---|---|
| Cell pitch | 2.81 x 3.865 um, 10.86 um2 |
| Cell features | 0.105 um in from each side |
| Bitlines | true lines on Metal3, complement lines on Metal4, vss beside, above and below each |
| Array with replica column, ties and replica loads | 51.3 x 66.1 um, 3388 um2 |
| DRC (kit deck), LVS, extraction | clean, match, capacitance only (squent_array in the CI run) |
| Coupling within a pair, extracted | 0.65 fF (port A), 0.81 fF (port B) |
| Replica bitline to its replica wordline, extracted | 0.56 fF (port A), 0.38 fF (port B) |
| array_read errors | 0 at every corner in the CI run, worst split at the replica trip 36.9 mV (ss_cold) |

The couplings come from the extracted array, `signoff extract signoff/squent_array.toml sq_array` on commit 10a392f, capacitance only (doc/notes/array-track-plan.md).

![Drawn array](doc/sq_array.png)

![Cell](doc/sq_cell8t.png)

layout/sq_array.py draws the cell and the two replica cells by hand-placed shapes, mirrors them in pairs of rows and columns, and writes build/gds/sq_array.gds. The true bitlines run on Metal3 and the complement lines on Metal4, with vss beside each on its own layer, vss above or below it on the other, a vss line between the two ports and a Metal3 vss shield on every column boundary (doc/notes/array-track-plan.md). Tie rows below row 0, between rows 7 and 8 and above row 15 keep every N+ area within 15.5 um of a substrate tie. scripts/rules.py measures LU.b and the wide-line spaces on the GDS, and `make check` runs it.

Open items are listed in signoff/pending and printed by CI.

## Blocks

| File | Block |
|---|---|
| circuit/sq_cell8t.sp | 8T dual-port bitcell |
| circuit/sq_cellrep.sp | Replica cell, complement node on vdd |
| circuit/sq_repcol.sp | Replica column, 5 cells on, 11 off |
| circuit/sq_array.sp | 16 x 16 cells and the replica column, the schematic of the drawn array (generated) |
| circuit/sq_array_wires.sp | Wire stubs between the drawn array and the periphery (generated) |
| layout/sq_array.py | The drawn array, cell and replica cells by hand-placed shapes |
| circuit/sq_predec.sp | 2-to-4 NAND3 predecoder with the wordline enable |
| circuit/sq_wldrv.sp | Row NOR2 and wordline driver |
| circuit/sq_rwldrv.sp | Replica wordline driver, sq_wldrv with a limited fall |
| circuit/sq_precharge.sp | Bitline precharge and equalizer |
| circuit/sq_colmux.sp | PMOS read pass (isolation) and NMOS write pass of one column |
| circuit/sq_sense.sp | Latch sense amplifier with its own precharge |
| circuit/sq_wdrv.sp | Write driver of one bit |
| circuit/sq_ctrl.sp | Registers, self-timed cycle, SAE, precharge control and DOUT latches, kit cells only |
| circuit/sq_port.sp | One port's periphery (generated) |
| circuit/sq_dpram32x8.sp | The macro (generated) |
| model/sq_dpram32x8.sv | Timed real-number model of the macro |
| model/sq_stats_pkg.sv | z-score, P_FAIL and yield, shared by the zscore bench and the model |
| rtl/sq_bist.sv | March C- self-test controller for both ports |
| flow/ | The controller's OpenROAD flow on the kit's stock ihp-sg13g2 platform |

scripts/netlist.py types out the regular netlists, scripts/pattern.py the pattern and standby decks, scripts/zscore_deck.py the zscore bench's three decks, scripts/array_deck.py the array bench, scripts/model_deck.py the model bench's decks and scripts/column_deck.py the column benches run outside CI. `make netlists` regenerates them and fails if the committed copies differ.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| pattern | benches/pattern.sp, checked by benches/pattern_post.py | errors, bits_checked, wl_idle_mv, t_clk_dout_ns, dv_sae_mv, idd_ua, isolation_to_sae_ps, wordline_to_precharge_ps |
| zscore | benches/zscore_bench.py, which runs benches/zscore_window.sp, zscore_column.sp and zscore_offset.sp at once and then benches/zscore_post.sh with model/sq_stats_pkg.sv | z and the moments of each port |
| offset | benches/sense_offset.sp, 32 amplifiers with their read load, offset by bisection | vos_mean_mv, vos_sigma_mv, vos_outside, t_resolve_ps, winner_min_pct |
| rsnm | benches/rsnm.sp, then benches/rsnm_post.py | snm_mv |
| standby | benches/standby.sp | idd_ua of the array on its own supply, array_supply_ua, macro_idd_ua |
| model | benches/model_bench.py, with benches/model_slice.sp, the zscore bench's three decks and post program, benches/model_read.sp and benches/model_tb.sv | the model's parameters, transistor_access_a_ns and _b_ns, model_access_a_ns and _b_ns, access_ns, access_error_pct, z, p_fail, yield |
| logic | benches/logic/run.sh, with benches/logic/sq_bist_tb.sv and the fault wrapper benches/logic/sq_memory_faults.sv | failures, unknown_outputs, run_cycles |
| flow | flow/run.sh, with flow/measure.py | setup_slack_ns, hold_slack_ns, route_violations |
| array (squent_array) | benches/array.sp | errors of a checkerboard read on both ports in rows 0 and 15 of the extracted array, through the real wordline drivers, loaded by precharge, column mux and amplifier nodes |

The pattern bench ramps the supply with the clocks low and then runs 21 cycles at 50 MHz on both ports. The cycle list is in scripts/pattern.py and in benches/pattern_table.txt. It includes aligned and skewed versions of the cycles where one port writes a column while the other reads its complement, and same-row reads with 0.8 and 0.25 ns of skew.

Outside CI, `make crossings` runs the write column, read column, wordline driver, RSNM and offset benches at the process crossings with 50 seeds of mismatch on the write, `make skew` sweeps port B's clock against port A's on the extracted array, and `make mismatch` runs the pattern with mismatch at ss_cold and ff_hot. doc/notes/crossings.md records them.

## Sign-off

The project needs `signoff`, the project's sign-off tool, installed on the machine. It runs every bench at the corners and holds each figure to the specification's locked limits, the macro's in signoff/squent.limits.toml and the drawn array's in signoff/squent_array.limits.toml. For the array it also runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row and every part of the specification not built yet.

## Use

On a fresh machine of this kind, from a clone, each of these installs the Python packages of requirements.txt first:

```
make pattern      # the macro's pattern at typical, through signoff sim
make layout       # build/gds/sq_array.gds from layout/sq_array.py
make check        # the project's own tests and rule measures, then signoff run on both configurations, then the open items
```

`make bench BENCH=zscore CORNER=ss_cold` runs one bench at one corner. `make datasheet-plots` draws the datasheet's plots from the figures of the last `signoff run`. `.ci/run` checks that the tools and the kit are there and runs `make check`.

## CPU time

The clean-clone `.ci/run` of commit 1ffe9bf ran on this 8-core machine with no other work. It took 25.6 minutes of wall time and 166.5 core-minutes (165.0 user and 1.4 system, as `/usr/bin/time` reports the run and all it started), against the aim of 30 minutes and the bound of 200 core-minutes that the low-supply corners need. signoff's rows took 1174 s, set by the five pattern runs, and its faults 272 s. The clean-clone `.ci/run` of commit e343b79, before the redraw of the array, took 28.4 minutes and 185.0 core-minutes. The clean-clone `.ci/run` of commit a30bb2b took 45.8 minutes and 254.3 core-minutes, and three levers account for most of the difference:

| Change | Before | After |
|---|---|---|
| Amplifier faults | twenty zscore runs of 3 to 7 minutes | twenty offset runs of about half a minute |
| zscore run | 3.2 core-minutes, one deck | about 1 core-minute, three decks at once |
| model bench, a corner | 6.5 core-minutes with six copies | 5 to 7 core-minutes with the zscore decks at 24 copies |

A pattern run at one corner takes 13 to 16 core-minutes, and the five of them are most of the rows phase. Two clean-clone runs of the redraw failed before this one. Commit 119afa9 took 29.9 minutes and 161.6 core-minutes and failed on the model bench's read slice at three corners and on the array bench at ss_hot (doc/notes/power-up-registers.md, doc/notes/array-track-plan.md). Commit a20f036 stopped in the tests, on the slice's new register seeds. doc/notes/ci-time.md has the attempts.
