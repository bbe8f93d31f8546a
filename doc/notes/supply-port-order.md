# Floating array supply from a long port list

## Symptom
In the first macro run every unwritten cell sat at q = qb = 0 V with the supply at 1.2 V, written cells lost their high node within a few nanoseconds, and the transient stopped with "timestep too small" on a cell node. A single cell and the array in a deck of its own powered up correctly.

## Cause
The decks define `.param vdd`, as the sign-off tool does. ngspice's parameter parser registers only about the first hundred formal nodes of a subcircuit. A later port whose name equals a parameter is read as that parameter, so the line `r1 a vdd 1k` inside such a subcircuit became `r1 a {vdd} 1k`. sq_array has 134 ports and had vdd and vss last, so every cell got a floating supply net of its own. We reproduced it with a two-level resistor divider: 99 ports worked and 103 failed.

## Fix
Every generated port list (sq_array, sq_array_wires, sq_port, sq_dpram32x8) now starts with vdd and vss, and scripts/netlist.py says why next to the port order. The hand-written blocks have short port lists and keep the supplies last.
