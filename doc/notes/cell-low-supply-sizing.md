# Cell sizing for the low-supply read

## Design
The cell's access devices are 0.40/0.20 um, the pull-downs stay 0.90/0.13 um and the pull-ups 0.15/0.20 um. Below 0.9 V the read z-score is set by the spread of the cell's read current, and that spread comes mostly from the access device's threshold. One sigma of threshold is the kit's coefficient over the root of the gate area, 13.8 mV at 0.40/0.20 um against 19.8 mV at 0.30/0.13 um. The longer device also carries more current in this kit, not less: at ss, 0.75 V, -40 C the zscore bench reads a mean cell current of 8.3 uA against 5.4 uA for the old device. The replica cells use the same devices, so the window follows.

## Normal operation
The cell meets every bound at the five corners of the specification. Its read noise margin with both wordlines high is weakest at ff_hot, and there it keeps a mean of 11.7 sigma. The write at sf, 0.9 V, -40 C with five sigma on the access and pull-up devices flips with an overlap of 1.95 times three flip times, where the old cell had 1.33.

## Sizing runs
Each candidate was run with the zscore bench at ss_cold and 0.75 V (`signoff sim signoff/squent.toml zscore --corner ss_cold --at vdd=0.75`, seeds 1 and 2, schematic cells with the typed loads of the array drawn before the redraw), and with the read noise margin bench at ff_hot (`signoff sim signoff/squent.toml rsnm --corner ff_hot --samples 50`, schematic cell). RSNM is given as its mean over its sigma.

| Access W/L (um) | Pull-down W/L (um) | read_z at 0.75 V, seeds 1 and 2 | Mean cell current (uA) | RSNM at ff_hot (sigma) |
|---|---|---|---|---|
| 0.30/0.13 | 0.90/0.13 | 4.03, 4.55 | 5.3 to 5.6 | 13.3 (CI run of commit e343b79) |
| 0.45/0.20 | 0.90/0.13 | 5.50, 5.78 | 8.6 to 8.9 | 9.2 |
| 0.45/0.20 | 1.10/0.13 | 5.50, 5.81 | 10.1 to 10.4 | 13.5 |
| 0.40/0.20 | 0.90/0.13 | 5.62, 5.98 | 8.2 to 8.5 | 11.7 |

The 0.45 um device with the old pull-down misses 10 sigma at ff_hot. A wider pull-down brings it back but makes the cell taller for no gain in z, since the z of the three larger devices lies within the spread of the two seeds. We took 0.40/0.20 um with the old pull-down, the smallest set that meets both bounds.

For the chosen cell, RSNM with 50 samples at the other corners is 25.5 sigma at tt, 27.2 at ss_cold, 22.0 at ss_hot and 23.9 at ff_cold (same bench, schematic cell).

## Figures on the redrawn array
With the loads of the redrawn array (scripts/extracted_loads.py) and five replica cells on, the zscore bench gives these figures on commit b9a3a5c, schematic cells with the extracted loads typed in. The pair coupling of the old drawing, which lowered every split, is gone, so the figures rise against the table above.

| Supply at ss, -40 C | read_z, seeds 1 and 2 | Run |
|---|---|---|
| 0.9 V (ss_cold) | 10.67, 12.23 | `signoff sim signoff/squent.toml zscore --corner ss_cold` |
| 0.75 V | 6.28, 7.15 | the same with `--at vdd=0.75` |
| 0.70 V | 4.93, 5.42 | the same with `--at vdd=0.70` |

The aim of 0.7 V is missed by seed 1. At 0.70 V the mean cell current is 5.0 uA with a sigma of 15%. z goes about as the root of the access device's gate area, so 5.0 on seed 1 would need about 3% more area, which the low-supply work can weigh against the cell's height.

## Write at sf with five sigma
`python3 scripts/crossings.py five_sigma` shifts the six access and pull-up devices of cell 0 along the gradient of the flip time (doc/notes/crossings.md describes the method), on the write column deck of commit b9a3a5c, schematic cells with the redrawn array's loads and the five-cell replica. One sigma of an access device is now 13.8 mV. The old cell reached 1.333 at five sigma on the old deck.

| Total shift | flip_ns | overlap_ratio | static_write_mv | Written |
|---|---|---|---|---|
| 0 | 0.283 | 3.091 | 302.8 | yes |
| 3 sigma | 0.358 | 2.444 | 282.8 | yes |
| 4 sigma | 0.400 | 2.187 | 277.8 | yes |
| 5 sigma | 0.449 | 1.949 | 267.9 | yes |
| 6 sigma | 0.503 | 1.740 | 262.8 | yes |

## Failures on the way

### Offset bench below 0.9 V
At 0.70 V the zscore bench stopped with "decision 7 ran to the end of the transient". Its offset deck takes every decision in one transient of 100 ns, and its cycle stretches with (1.2/VDD)^4, which outgrew 100 ns there. With a longer transient, 10 to 13 of the 24 copies failed the settle check, since the read pass settles the nodes more slowly than that factor allows. Both now take a further factor below 0.9 V, 1 at 0.9 V and above, so the corners of the specification run as before. At 0.70 V every copy then settles.
