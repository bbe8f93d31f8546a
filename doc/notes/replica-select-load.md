# Replica wordline left early once the predecode lines were loaded

## Symptom
After the control and predecode nets got their estimated wire loads, the pattern at ss_cold read a worst dV at SAE of 151 mV, against 201 mV before. Every read lost about 40 mV, not only the skewed ones.

## Cause
Each predecode line (pa0_b to pb3_b) runs the height of the row drivers and now carries 6.4 fF. The replica wordline is driven from replica_select_b, a short net inside the control, which got no load. The replica wordline therefore rose about 100 ps ahead of the selected row at ss_cold, and the replica tripped before the row had discharged its bitlines for the full window.

## Fix
replica_select_b carries the same 6.4 fF as a predecode line (circuit/sq_port.sp, typed out by scripts/netlist.py), so the replica wordline leaves with a row's again. The same ss_cold pattern then read 193 mV (run by hand through ngspice on the deck that `signoff sim` wrote, schematic). Any later change to the predecode load must move both together.
