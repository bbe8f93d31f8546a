# Replica bitline within the rails

## Design
Each replica bitline is precharged to vdd, discharged by the five replica cells that are on, and precharged again. It should stay within the rails, as the read bitlines do, for two reasons. A kick beyond the rails is a term in the window that no read bitline has, and below ground it forward-biases the n+ junctions of the replica column toward conduction.

The pattern bench saves both replica bitlines, and its post program prints the largest rise of either above the supply and the largest fall of either below ground, from the first clock edge to the end of the run (replica_above_mv, replica_below_mv, and the larger of the two as replica_excursion_mv). The project row replica_excursion holds that figure to 50 mV at every corner, with the array extracted.

Three parts of the design keep the line within the rails.

- The replica wordlines run on Metal4 over a Metal3 vss track, away from the replica bitlines, and couple 0.64 and 0.39 fF to them (doc/notes/array-track-plan.md).
- The replica precharge is wired as a read bitline's. Its second device and the equalizer go to a partner line that stays at vdd, as a complement line does (circuit/sq_port.sp).
- The replica wordline driver sq_rwldrv has the devices of sq_wldrv and a limiter in the source of its pull-down. The replica wordline rises as a row's, and falls over 0.7 ns at ff_cold and about 2 ns at the slow corners.

## Results
From the pattern at each corner on the extracted array, `signoff sim signoff/squent.toml pattern --corner CORNER` on commit 10a392f.

| Corner | replica_above_mv | replica_below_mv |
|---|---|---|
| tt | 36.4 | 13.4 |
| ss_cold | 30.2 | 27.3 |
| ss_hot | 27.6 | 12.1 |
| ff_cold | 40.9 | 13.2 |
| ff_hot | 36.2 | 4.9 |

About 25 mV of the rise above vdd comes from the precharge devices turning off, which the read bitlines see as well. The rest comes when the replica wordline rises.

## Attempts

### First, the wordline off the bitline's track
The redraw took the replica wordlines off the Metal3 track beside the replica bitlines, and the coupling fell from 8.3 to 0.76 fF. The excursion fell less than the coupling. The pattern on the redrawn array with six replica cells on (commit 8170c99, same command) gave these figures.

| Corner | Above vdd (mV) | Below ground (mV) |
|---|---|---|
| tt | 50.1 | 76.6 |
| ss_cold | 41.7 | 64.1 |
| ss_hot | 36.8 | 55.2 |
| ff_cold | 56.1 | 86.4 |
| ff_hot | 48.7 | 79.7 |

We took the line apart in a scratch deck of the replica path alone at ss_cold: sq_repcol with the extracted wire loads, the replica's row driver, precharge, column mux and amplifier node, and ideal edges on the select and precharge lines. It is not kept in the repository. The wire coupling gave 14 of the 75 mV below ground. The replica cells' access devices gave most of the rest, since six of them switch onto one line, and their wordline fell in 0.26 ns, faster than the on cells could sink the charge. The precharge added 25 mV above vdd when it turned off and 20 mV below ground when it turned on, because both of its devices and the whole equalizer sat on the replica bitline, twice the charge that a read bitline gets.

### Second, the changes above
Five replica cells in place of six cut the access devices' charge by a sixth, and raised dV at SAE at ss_cold from 185 to 196 mV on the 0.40/0.20 um cell (doc/notes/replica-size.md). The replica precharge as a read bitline's halved its kicks. In the scratch deck at ss_cold, a limiter of 0.30/0.30 um gave a fall of 1.8 ns and 34 mV below ground, against 47 mV with the plain driver. 0.40/0.20 um gave 35 and 34 mV at ss_cold and ff_cold, and 0.30/0.30 um gave 27 mV at ff_cold, where the fall is fastest. We took 0.30/0.30 um. The same scratch deck with the final cell (0.48/0.13 um access devices, 10.56 um wordline loads) gives falls of 0.65 ns at ff_cold, 0.95 ns at tt, 1.80 ns at ss_cold, 1.02 ns at ff_hot and 2.25 ns at ss_hot. With all three the pattern gave 30.4 and 28.5 mV at ss_cold and 41.4 and 15.2 mV at ff_cold on the 0.40/0.20 um cell (commit b9a3a5c), and the 0.48/0.13 um cell gives the results above.

## Effects elsewhere
Bitline precharge waits for the replica wordline to fall, so it now starts later. The row is closed for longer before precharge, and busy is released later. The SAE release ratio rose from between 2.3 and 3.1 to between 5.0 and 5.5. The array bench, which drives its precharge from a fixed schedule, now waits for the replica wordline's fall as the macro does (doc/notes/array-track-plan.md). The rise of the replica wordline, which times the read, is unchanged.
