# Cell sizing for the low-supply read

## Design
The cell's access devices are 0.48/0.13 um, the pull-downs 1.25/0.13 um and the pull-ups 0.15/0.20 um. Below 0.9 V the read z-score is set by the spread of the cell's read current, and that spread comes mostly from the access device's threshold. One sigma of threshold is the kit's coefficient over the root of the gate area, 15.6 mV at 0.48/0.13 um against 19.8 mV at 0.30/0.13 um. The replica cells use the same devices, so the window follows.

Three bounds pull against each other.

- read_z at ss, -40 C, 0.75 V of at least 5.0 asks for a larger access gate.
- RSNM with both wordlines high at 10 sigma or more at ff_hot asks for a pull-down that grows with the access device.
- The array's standby current at ff_hot, at most 5 uA in the specification's stretch row, asks for less width of both. Its leakage comes from the access devices on the precharged bitlines and from the off pull-down of each cell.

The kit's NMOS leaks least at its shortest length. Per um of width at ff_hot, an off access device leaks 6.9 nA at 0.13 um, 10 nA at 0.15 um, 21.5 nA at 0.20 um and 52 nA at 0.40 um (one cell at DC, scratch deck, not kept). A longer device would buy gate area at a high price in leakage, so the area comes from the width.

## Normal operation
The figures below come from commit 0ffbaab, schematic cells with the extracted loads of the array drawn for these devices.

| Figure | Result | Bound | Run |
|---|---|---|---|
| read_z at ss_cold (0.9 V), seeds 1 and 2 | 8.19, 9.59 | at least 7 | `signoff sim signoff/squent.toml zscore --corner ss_cold` |
| read_z at ss, -40 C, 0.75 V | 5.06, 5.95 | at least 5.0 | the same with `--at vdd=0.75` |
| read_z at ss, -40 C, 0.70 V | 4.15, 4.84 | aim | the same with `--at vdd=0.70` |
| RSNM mean over sigma, both wordlines high, 50 samples | 28.9 (tt), 33.4 (ss_cold), 26.3 (ss_hot), 27.6 (ff_cold), 10.8 (ff_hot) | at least 10 | `signoff sim signoff/squent.toml rsnm --corner CORNER --samples 50` |
| Array standby current at ff_hot (uA) | 4.79 | at most 5, stretch | `signoff sim signoff/squent.toml standby --corner ff_hot`, array extracted |
| Write at sf, -40 C, 5 sigma, overlap over three flip times | 1.381 | at least 1 | `python3 scripts/crossings.py five_sigma` |

The aim of 0.7 V is missed. At 0.70 V port B's mean cell current is 4.5 to 4.8 uA with a sigma near 20%. z goes about as the root of the access device's gate area, so 5.0 on seed 1 at 0.70 V would need about 45% more area, and the standby bound leaves no room for that width.

## Sizing runs
Each candidate ran the zscore bench at ss_cold and 0.75 V (seeds 1 and 2) and the read noise margin bench at ff_hot with 50 samples, both on schematic cells. The standby figure is the one-cell leakage at ff_hot times the 272 cells of the array, which came within 0.2% of the standby bench for the 0.40/0.20 um cell (6.92 against 6.91 uA). The first four rows carry the typed loads of the array drawn before the redraw, the others those of the redrawn array at 0.40/0.20 um (commit b9a3a5c), which raise z by about a tenth.

| Access W/L (um) | Pull-down W/L (um) | read_z at 0.75 V | RSNM at ff_hot (sigma) | Standby at ff_hot (uA) |
|---|---|---|---|---|
| 0.30/0.13 | 0.90/0.13 | 4.03, 4.55 | 13.3 | 3.34 |
| 0.45/0.20 | 0.90/0.13 | 5.50, 5.78 | 9.2 | |
| 0.45/0.20 | 1.10/0.13 | 5.50, 5.81 | 13.5 | |
| 0.40/0.20 | 0.90/0.13 | 5.62, 5.98 | 11.7 | 6.91 |
| 0.40/0.15 | 0.90/0.13 | 5.14, 6.16 | 9.3 | 4.41 |
| 0.45/0.15 | 0.90/0.13 | 5.32, 6.39 | 7.0 | 4.67 |
| 0.50/0.14 | 0.90/0.13 | 5.21, 6.29 | 4.6 | 4.44 |
| 0.40/0.13 | 1.10/0.13 | 4.64, 5.44 | 12.1 | 4.15 |
| 0.40/0.13 | 1.20/0.13 | 4.66, 5.43 | 13.7 | 4.39 |
| 0.45/0.13 | 1.25/0.13 | 4.92, 5.76 | 12.2 | 4.69 |
| 0.50/0.13 | 1.25/0.13 | 5.14, 6.04 | 9.9 | 4.87 |
| 0.48/0.13 | 1.25/0.13 | 5.05, 5.93 | 10.8 | 4.80 |

The 0.30/0.13 um row is the old cell, with its RSNM and standby figures from the clean-clone CI run of commit e343b79. The 0.48/0.13 um cell is the only one that meets all three bounds, each with a thin margin: 1% on z at 0.75 V, 8% on RSNM and 4% on the standby current.

## Write at sf with five sigma
`python3 scripts/crossings.py five_sigma` shifts the six access and pull-up devices of cell 0 along the gradient of the flip time (doc/notes/crossings.md describes the method). It ran on the write column deck of commit 10a392f, schematic cells with the loads of the final array and the five-cell replica. One sigma of an access device is now 15.6 mV.

| Total shift | flip_ns | overlap_ratio | static_write_mv | Written |
|---|---|---|---|---|
| 0 | 0.369 | 2.383 | 237.9 | yes |
| 3 sigma | 0.494 | 1.782 | 212.9 | yes |
| 4 sigma | 0.557 | 1.580 | 202.9 | yes |
| 5 sigma | 0.637 | 1.381 | 192.9 | yes |
| 6 sigma | 0.730 | 1.206 | 182.9 | yes |

The old cell reached 1.333 at five sigma on the old deck.

## Failures on the way

### 0.40/0.20 um access devices and the standby bound
We first chose 0.40/0.20 um access devices with the old pull-down. They met every bound of the read and of the write, and the redrawn cell was 2.81 x 3.435 um, 9.65 um2. The clean-clone CI run of commit 119afa9 then printed 6.91 uA of array standby current at ff_hot against the 5 uA stretch bound, where the old cell drew 3.34 uA. The kit's NMOS at 0.20 um has a lower threshold than at 0.13 um. It carries more read current, 8.3 against 5.4 uA at ss, 0.75 V, -40 C, and it leaks three times as much per um when off. The access devices went back to 0.13 um, wider, with a wider pull-down, and the cell grew to 2.81 x 3.865 um.

### Largest over smallest dV at SAE
With the 0.40/0.20 um devices the pattern on the extracted array gave 196 mV at ss_cold and 310 mV at ff_cold, a ratio of 1.59 against the aim of 1.6. With the 0.48/0.13 um devices it gives 203 and 339 mV, 1.67. The short device's current moves more between the corners than the gate delay from the replica trip to isolation, which sets most of the window. The replica's own part of dV cannot close the gap, since it follows the trip level and with it the supply, 1.32 V against 0.9 V, a ratio of 1.47. A replica of four cells would raise that part by a quarter at every corner and leave the ratio near 1.67, taking the replica part at about 80 mV at ss_cold from (C_rbl/C_bl)(V_trip/N), an estimate we did not simulate. It stands in signoff/pending.

### Offset bench below 0.9 V
At 0.70 V the zscore bench stopped with "decision 7 ran to the end of the transient". Its offset deck takes every decision in one transient of 100 ns, and its cycle stretches with (1.2/VDD)^4, which outgrew 100 ns there. With a longer transient, 10 to 13 of the 24 copies failed the settle check, since the read pass settles the nodes more slowly than that factor allows. Both now take a further factor below 0.9 V, 1 at 0.9 V and above, so the corners of the specification run as before. At 0.70 V every copy then settles.
