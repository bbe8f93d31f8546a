# Pull-up length

## Design

The bit cell's pull-ups are 0.15/0.20 um. Every other device of the cell is at the minimum length of 0.13 um. The replica cell carries the same pull-ups, so that its storage pair stays a copy of the array's.

In the layout the pull-up contacts sit 0.64 um apart instead of 0.60 um, which leaves 0.07 um between each 0.20 um gate and the widened Activ at the contacts. The gates are widened over the pull-up strip only, with their end caps, and the cell pitch of 3.07 x 3.53 um did not change.

## Failure

At sf, 0.9 V and -40 C, port A writes a 0 into a cell that holds q high while port B has read the same row for 2 ns. With 0.15/0.13 um pull-ups and the thresholds of the six access and pull-up devices shifted by five sigma in total toward a longer flip, the write overlap was 0.66 of three flip times against a bound of 1. On the write deck of an earlier run (first wire loads, 6 um wordline driver) the same shift did not flip the cell at all.

## Cause

Two devices resist the write:
- the pull-up of the written node, which holds q high against port A's access device;
- port B's access device on the other node, whose complement line has drained during port B's read and holds qb low against the other pull-up.

At the sf crossing the PMOS is fast and the NMOS slow, so a minimum-length pull-up wins too much of the first fight. The flip time grows steeply in the last sigma, because the cell stops close to its trip point.

## Fix

The pull-ups went from 0.13 um to 0.20 um long. A longer pull-up was chosen over a wider access device, since a wider access device would raise the read current on both ports and load the shared pull-down, which closes the read noise margin with both wordlines high.

The 0.20 um figures below come from `python3 scripts/crossings.py five_sigma` and `python3 scripts/crossings.py all` on commit a6def55, the write column deck at sf, 0.9 V, -40 C with schematic cells and the extracted loads of sq_array. The 0.13 um figures come from the same deck and method on commit dd07915, the five-sigma points from the scratch script that the selection replaced (doc/notes/crossings.md, Write margin).

| Figure at sf, 0.9 V, -40 C | 0.15/0.13 um | 0.15/0.20 um | Bound |
|---|---|---|---|
| Flip time, nominal (ns) | 0.363 | 0.292 | |
| Overlap ratio, nominal | 2.49 | 3.09 | at least 1 |
| Overlap ratio, 5 sigma along the gradient | 0.66 | 1.33 | at least 1 |
| Overlap ratio, 6 sigma along the gradient | | 1.08 | |
| Overlap ratio, mean less 5 sigma of 50 seeds | 0.297 | 1.224 | at least 1 |
| Static write margin, mean of 50 seeds (mV) | 157.9 | 202.8 | above 0 |

## Cost

The longer pull-up weakens each inverter's high side, which costs read noise margin with both wordlines high at the hot corners. The figures below are signoff's rsnm rows, 50 samples of one schematic cell at each corner. The 0.13 um column comes from the clean-clone CI run of commit dd07915 and the 0.20 um column from that of commit a6def55.

| Corner | RSNM mean, 0.13 um (mV) | RSNM mean, 0.20 um (mV) | Mean over sigma, 0.13 um | Mean over sigma, 0.20 um |
|---|---|---|---|---|
| tt | 211 | 196 | 28.0 | 26.8 |
| ss_cold | 195 | 204 | 25.7 | 29.0 |
| ss_hot | 166 | 163 | 23.3 | 24.1 |
| ff_cold | 219 | 194 | 28.3 | 26.1 |
| ff_hot | 138 | 100 | 18.1 | 13.3 |

The worst corner, ff_hot, keeps its mean at 13.3 sigma against the specification's 5. The pull-up carries no read current, so access and dV at SAE moved by less than 1% between the two CI runs. In the standby bench of the same two CI runs, with the array extracted, the array's current at ff_hot fell from 3.69 to 3.34 uA.
