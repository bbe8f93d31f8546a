# Replica size N

## Choice
Each port's replica bitline is pulled by N = 5 of the 16 replica cells. The other 11 have their access gates on vss and hold 0 toward the replica bitlines, so they leak the way the unselected cells of a column do.

## How dV splits
The amplifier input differential at isolation is about

dV = (C_rbl/C_bl)(V_trip/N) + I_cell t_sae / C_bl

where the first term is the bitline swing while the replica falls to the trip point of its kit inverter, and the second is the swing from the trip until the read pass turns off. The replica bitline carries the bitline's load (precharge, an open read pass onto a dummy amplifier node, the off pass of the other half, and the same wire), so C_rbl is close to C_bl.

Cell read current, both wordlines high and the cell holding 0 toward the bitline, from a DC operating point of the schematic sq_cell8t at each corner, nominal models:

| Corner | I_cell per port (uA) | Off cell leakage (pA) |
|---|---|---|
| tt | 75.5 | 5.7 |
| ss_cold | 17.2 | 0.015 |
| ss_hot | 20.2 | 31 |
| ff_cold | 124 | 2.3 |
| ff_hot | 104 | 2060 |

With about 30 fF on a bitline and the trip near half supply, the first term at 0.9 V is 0.45 V / 6 = 75 mV and takes about 130 ps at ss_cold. The trip-to-isolation chain (trip inverter, trip_b, sg13g2_and3_2, sg13g2_inv_4 across eight read pass pairs) takes most of the window. In the schematic pattern run the selected row's wordline rose 0.80 to 0.90 ns before isolation at ss_cold, 0.27 to 0.29 ns at tt and 0.19 to 0.21 ns at ff_hot. The second term is therefore the larger one, as the plan expected, and it sets most of dV at every corner.

## Why six at first
- Spread. The replica's relative delay spread falls as 1/sqrt(N). With a 6% cell current spread, six cells give about 2.4% on the replica time, which is small against the 10% budget on sigma_dV.
- Leakage. At ff_hot the 10 off replica cells leak 21 nA onto the replica bitline, and the 15 unselected cells of a column leak 31 nA onto a read bitline. Both are below 0.05% of the cell current, so leakage does not decide N in a 16-row column.
- Skewed same-row read. When one port leads by a replica time, the cells of the late port share their pull-down for part of its window while its replica does not. The first term is the one the replica tracks, and at N = 6 it is about a third of dV, so the untracked loss stays small. In the schematic pattern run the smallest differential at SAE over all same-row reads, including the two skewed cycles, was 201 mV at ss_cold and 208 mV at ss_hot, against the 110 mV target and the 90 mV limit.
- A larger N would shorten the replica part of the window only, which is already the smaller part. A smaller N lengthens the access time without need. N = 4 would add about 60 ps at ss_cold and N = 8 would remove about 30 ps, estimated from the first term.

## What we would change
The trip-to-isolation chain sets most of the window, so dV tracks the gates more than the cells. A shorter chain, for example sg13g2_nand3_1 driving the isolation line directly, would cut access time and power, and would make the replica term a larger share of dV. We keep the chain for now because every row holds with margin.

## Five since the redraw
The redrawn array has larger access devices (0.40/0.20 um) and bitline pairs that no longer couple. With six cells on, the pattern on the extracted array gave 185 mV at SAE at ss_cold (`signoff sim signoff/squent.toml pattern --corner ss_cold`, commit 8170c99), against the 190 mV that review finding N2 asks. The replica wordline load also still stood for 20 gates of the old access device, so the replica wordline was lighter than a row's.

- N = 5 lengthens the replica term by a fifth. The zscore bench's nominal read column at ss_cold went from 192 to 204 mV at SAE, with 57 ps more window (scratch runs of the bench with the load corrected first).
- Each wordline load is now one device of the other 22 access gates, 10.56/0.13 um for the 0.48/0.13 um access devices of the final cell.
- Five cells switch less charge onto the replica bitline than six when their wordline moves (doc/notes/replica-excursion.md).

On the extracted array with the 0.40/0.20 um cell, dV at SAE was 196 mV at ss_cold and 310 mV at ff_cold (commit b9a3a5c). With the final 0.48/0.13 um cell it is 203 mV at ss_cold and 339 mV at ff_cold, a spread of 1.67 over the corners, and clock to DOUT at ss_cold is 4.80 ns (same command at each corner, commit 10a392f).
