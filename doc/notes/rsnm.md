# Read static noise margin

## Bench

The rsnm bench holds one sq_cell8t in the read condition of a row that both ports read at once. Both wordlines and all four bitlines sit at VDD, and the cell is fed from the same supply. Two DC sweeps in one ngspice run give the butterfly:

- q is forced from 0 V to VDD in 5 mV steps while qb is recorded;
- qb is forced over the same range while q is recorded.

Each inner node is forced through its own resistor from a DC source. ngspice cannot remove a source inside a run, so the control block alters the resistor of the node being swept to 1 mohm and the other one to 1 Tohm. The open path leaks at most 1.3 pA. Both curves come from the one cell instance, so they share one mismatch draw. We checked this by repeating the first sweep at the end of a Monte Carlo run, which reproduced it exactly. The curves are written to rsnm_curves.txt in the run folder with the columns forced_q, response_qb, forced_qb, response_q and supply.

## Extraction

The post program rsnm_post.py reads the curve file and prints snm_lobe_low_mv, snm_lobe_high_mv and snm_mv. It follows the largest-square method of Seevinck, List and Lohstroh ("Static-noise margin analysis of MOS SRAM cells", IEEE JSSC, 1987):

- both curves are rotated by 45 degrees, with u = (v(q) - v(qb))/sqrt(2) and v = (v(q) + v(qb))/sqrt(2);
- the difference d(u) of the q-forced curve minus the qb-forced curve is taken at every breakpoint of either curve, which is exact for piecewise-linear data;
- the lobe that holds q low is the maximum of d over u <= 0, the lobe that holds q high is the maximum of -d over u >= 0, and each square side is that extremum divided by sqrt(2);
- snm_mv is the smaller lobe.

Each lobe is taken on its own side of the diagonal v(q) = v(qb). In a monostable cell the closed lobe then reads as the negative closest approach of the two curves. Taking the extremum over the whole range would instead pick up the sliver of a few millivolts beyond the surviving stable point and report a small positive margin.

The program exits non-zero with the file and line for a missing or empty file, a header without the five columns, a cut or non-numeric line, a forced sweep that does not rise, starts away from 0 V, ends short of the supply or steps by more than 5 mV, and a curve that does not fall. The tests use ideal piecewise-linear inverters with hand-computed squares (400 mV symmetric, 250 and 450 mV unequal, -138.5 and 550 mV monostable), with the unequal and monostable cases in both orders.

On simulated curves we compared the program with a brute-force search for the largest square inside each lobe on a 4 mV grid. For the eight most lopsided bistable samples of the runs below, the two agree within 0.7 mV, with the grid search always lower.

## Results

The figures below come from the schematic cell. Each corner has a nominal run and 50 Monte Carlo runs with seeds 1 to 50. Sigma is the sample standard deviation.

| Corner | Nominal (mV) | Mean (mV) | Sigma (mV) | Mean/sigma | Lowest sample (mV) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 218.3 | 210.7 | 7.52 | 28.0 | 186.5 |
| ss_cold, 0.9 V, -40 C | 202.5 | 195.0 | 7.57 | 25.7 | 173.1 |
| ss_hot, 0.9 V, 125 C | 173.3 | 165.8 | 7.13 | 23.3 | 144.2 |
| ff_cold, 1.32 V, -40 C | 226.3 | 218.6 | 7.73 | 28.3 | 193.6 |
| ff_hot, 1.32 V, 125 C | 146.1 | 138.5 | 7.67 | 18.1 | 114.9 |

The worst corner is ff_hot at 18.1 sigma, well above the specification's 5 sigma and the design target of 6.5 sigma (Squent architecture, Budgets). Every mean is positive. At ff_hot the read level on the low node rises to 0.20 V against an opposite-inverter trip point of 0.59 V, where at tt it is 0.14 V against 0.55 V.

The sign-off tool's own simulation of the bench at all five corners with 50 samples gave the same means and sigmas.

## Pull-down drawn at the access device's width

With the pull-down at 0.30 um, the width of one access device, the cell keeps a margin at most corners.

| Corner | Nominal (mV) | Mean (mV) | Sigma (mV) | Mean/sigma | Lowest sample (mV) |
|---|---|---|---|---|---|
| tt | 150.6 | 139.1 | 11.13 | 12.5 | 104.1 |
| ss_cold | 169.8 | 158.4 | 9.96 | 15.9 | 129.7 |
| ss_hot | 134.8 | 123.3 | 9.97 | 12.4 | 93.6 |
| ff_cold | 146.3 | 134.7 | 11.59 | 11.6 | 98.1 |
| ff_hot | 64.0 | 52.1 | 11.36 | 4.59 | 15.3 |

This cell does not fail the 5 sigma bar at tt, and its mean is never negative. It fails at ff_hot only, by about 8% (4.59 sigma, and 4.76 sigma with seeds 51 to 100). The access devices run in saturation with a gate drive reduced by the read level and by body effect, while the pull-down sees the full supply, so even a 1:2 width ratio holds the low node at 0.29 V at tt against a trip point of 0.63 V. At ff_hot the read level reaches 0.40 V against 0.75 V.

A pull-down at 0.15 um fails at ff_hot clearly (mean 7.0 mV, sigma 15.7 mV, 0.45 sigma, 17 of 50 samples negative) but still passes at tt (7.9 sigma), and its ff_hot mean stays positive.

## Sizing

The present sizes meet the design target at every corner, so the cell is unchanged. For reference, ff_hot with other pull-down widths (access 0.30/0.13 um and pull-up 0.15/0.13 um unchanged) gives:

| Pull-down width (um) | Mean (mV) | Sigma (mV) | Mean/sigma |
|---|---|---|---|
| 0.15 | 7.0 | 15.67 | 0.45 |
| 0.30 | 52.1 | 11.36 | 4.59 |
| 0.45 | 80.5 | 9.92 | 8.1 |
| 0.60 | 103.7 | 8.98 | 11.6 |
| 0.90 | 138.5 | 7.67 | 18.1 |

ff_hot stays the worst corner for every width. A pull-down of 0.45 um would still clear 6.5 sigma, so the read margin leaves room if the write or the cell area later needs a smaller pull-down.

## Run time

One run takes 0.15 to 0.3 s of CPU in ngspice, almost all of it loading the models, and about 0.1 s in the post program. The 250 runs of the two rows take about 80 s of CPU in all.
