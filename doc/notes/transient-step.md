# Pattern bench run time

## Symptom
The first pattern runs cost about 330 s of CPU for 150 ns, so the full 19 cycles would have taken about 17 minutes a corner, above the budget of 14.

## Cause
ngspice uses the transient's print step as its largest time step when none is given. A 50 ps step forced about 9,000 points over idle stretches in which nothing moves. The Sparse solver then spent most of the time on the 4,500-device matrix.

## Fix
The deck now asks for a 0.2 ns step, so idle stretches take large steps and the truncation-error control still resolves every edge, and it uses the KLU solver, which ran the same deck about 2.5 times faster. The pattern on the schematic took 8.5 CPU minutes at tt, through `signoff sim`.
