# Pattern bench stalls during the supply ramp

## Symptom
At ss_cold the pattern bench stopped with "timestep too small" on a cell node about 7 ns into the 10 ns supply ramp. With the step capped at 1 ns the same happened at ss_cold and, later in the run, at tt.

## Cause
All 256 cells, and the NAND pairs of the DOUT latches, are exactly symmetric in a nominal simulation. During the ramp they sit at their metastable point, and a large step lets Newton iterations jump between the two states until the step collapses. A lone cell at ss_cold, -40 C still sat at q = qb = 0.405 V after 20 ns. In silicon, mismatch picks each cell's power-up state.

## Fix
The transient now starts with uic from all nodes at 0 V, which matches the supply at 0 V, and a 10 mV initial condition on one node of every cell and DOUT latch, in a fixed pattern, stands in for that mismatch (scripts/pattern.py, power_up_seeds). The step cap is 0.2 ns. With KLU and a 1 ns cap the ramp still failed at ss_cold, and Sparse with a 1 ns cap passed it but ran 2.5 times slower.

## With the array extracted
The first pattern run at ss_cold on the extracted array with its column shields stopped again, at 30.6 ns on xcell_14_1_qb, 20 ns after the ramp. The extracted cell is no longer symmetric, and its own parasitics can balance a 10 mV seed, so a cell sat near its metastable point until it snapped. The seeds are now 50 mV. The first 60 ns of the same deck ran through with 50 mV and with 100 mV (ngspice by hand on the deck that `signoff sim` wrote). A seed of 50 mV is still well inside the spread of threshold mismatch between a cell's two inverters.
