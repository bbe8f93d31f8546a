# Squent

Squent is a 32-word by 8-bit true dual-port SRAM macro on IHP SG13G2. Both ports read and write at 50 MHz from 0.9 to 1.32 V and from -40 to 125 C. Each port times its own read with a replica bitline, and the replica cells are dual-port cells whose pull-downs are shared between the ports exactly as in the array, so a row read on both ports and its replica slow down together.

The macro is hand-written SPICE on the kit's low-voltage MOS devices, with the control built from sg13g2_stdcell transistor netlists. Every figure below comes from the schematic with estimated wire loads. The array is not drawn yet.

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

All figures come from the schematic with estimated wire loads, from one `signoff run signoff/squent.toml` of this repository on a clean clone through `.ci/run`. The limits are the specification's.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Pattern errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| Read bits compared | at least 128 | 216 | 216 | 216 | 216 | 216 |
| Clock to DOUT (ns) | at most 8 at 0.9 V | 1.68 | 5.43 | 4.40 | 1.11 | 1.23 |
| dV at SAE, same-row reads (mV) | at least 90 | 299 | 201 | 208 | 327 | 270 |
| Idle wordline peak (mV) | at most 50 | 0.0002 | 0.00004 | 0.001 | 0.0002 | 0.02 |
| Supply current, both ports reading (uA) | at most 350 at tt | 193 | 135 | 139 | 220 | 247 |
| Read z-score, worse port and seed | at least 5.0 | 16.6 | 6.86 | 9.21 | 19.5 | 21.9 |
| RSNM mean / sigma, 50 samples | at least 5 | 28.0 | 25.7 | 23.3 | 28.3 | 18.1 |
| RSNM mean (mV) | at least 0 | 211 | 195 | 166 | 219 | 138 |
| Standby current (uA), stretch | at most 5 at ff_hot | | | | | 11.0 (missed) |

The largest dV over the smallest is 1.63, against the stretch bound of 2.0. The z-score takes its moments from 24 copies each of cell current, sensing window and amplifier offset per run, two seeds per corner. Its window runs to SAE, so its mean dV (0.94 to 1.49 V) is far above the 201 to 327 mV that the pattern measures at the amplifier, and z rests on the relative spreads (doc/notes/zscore-deck.md, signoff/pending). Clock to DOUT is judged at the slow corners only. Supply current is judged at tt only and the others are printed for reference.

Open items are listed in signoff/pending and printed by CI. The array is not drawn yet, so the rows that the specification judges with the array extracted (pattern and access) hold on the schematic only.

## Blocks

| File | Block |
|---|---|
| circuit/sq_cell8t.sp | 8T dual-port bitcell |
| circuit/sq_cellrep.sp | Replica cell, complement node on vdd |
| circuit/sq_repcol.sp | Replica column, 6 cells on, 10 off |
| circuit/sq_array.sp | 16 x 16 cells and the replica column (generated) |
| circuit/sq_array_wires.sp | Estimated bitline and wordline wire loads with side coupling (generated) |
| circuit/sq_predec.sp | 2-to-4 NAND3 predecoder with the wordline enable |
| circuit/sq_wldrv.sp | Row NOR2 and wordline driver |
| circuit/sq_precharge.sp | Bitline precharge and equalizer |
| circuit/sq_colmux.sp | PMOS read pass (isolation) and NMOS write pass of one column |
| circuit/sq_sense.sp | Latch sense amplifier with its own precharge |
| circuit/sq_wdrv.sp | Write driver of one bit |
| circuit/sq_ctrl.sp | Registers, self-timed cycle, SAE, precharge control and DOUT latches, kit cells only |
| circuit/sq_port.sp | One port's periphery (generated) |
| circuit/sq_dpram32x8.sp | The macro (generated) |

scripts/netlist.py types out the regular netlists, scripts/pattern.py the pattern and standby decks, and scripts/zscore_deck.py the zscore deck. `make netlists` regenerates them and fails if the committed copies differ.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| pattern | benches/pattern.sp, checked by benches/pattern_post.py | errors, bits_checked, wl_idle_mv, t_clk_dout_ns, dv_sae_mv, idd_ua, isolation_to_sae_ps, wordline_to_precharge_ps |
| zscore | benches/zscore.sp, then benches/zscore_post.sh with model/sq_stats_pkg.sv | z and the moments of each port |
| rsnm | benches/rsnm.sp, then benches/rsnm_post.py | snm_mv |
| standby | benches/standby.sp | idd_ua |

The pattern bench ramps the supply with the clocks low and then runs 19 cycles at 50 MHz on both ports. The cycle list is in scripts/pattern.py and in benches/pattern_table.txt.

## Sign-off

The project needs `signoff`, the project's sign-off tool, installed on the machine. It runs every bench at the corners and holds each figure to the specification's locked limits in signoff/squent.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every unmet row and every part of the specification not built yet.

## Use

On a fresh machine of this kind, from a clone, each of these installs the Python packages of requirements.txt first:

```
make pattern      # the macro's pattern at typical, through signoff sim
make check        # the project's own tests, then signoff run on signoff/squent.toml, then the open items
```

`make bench BENCH=zscore CORNER=ss_cold` runs one bench at one corner. `.ci/run` checks that the tools and the kit are there and runs `make check`.

## CPU time

Wall time of each run in the `.ci/run` run on this 8-core machine, where up to 16 runs shared the cores, so a figure can be up to twice the run's own CPU time. Run alone, the pattern took 8.5 CPU minutes at tt.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pattern, one run (min) | 11.8 | 11.3 | 10.5 | 11.9 | 10.8 |
| zscore, seeds 1 and 2 (min) | 5.9, 6.0 | 7.1, 7.5 | 6.3, 6.5 | 5.0, 5.0 | 4.9, 4.7 |
| rsnm, 50 samples (min) | 0.54 | 0.51 | 0.54 | 0.51 | 0.49 |
| standby (min) | | | | | 1.9 |

The pattern stays within its budget of 14 core-minutes a corner. The zscore runs take about 4 to 6 CPU minutes each against a budget of 2.5, so its ten runs and the ten of its fault come to about twice the 25 core-minutes planned. The whole `.ci/run` took 30 minutes of wall time and 138 core-minutes, under the 180 planned.
