# Pattern voided on the extracted array

## Symptom
The first pattern run with sq_array extracted (`signoff sim signoff/squent.toml pattern --corner ss_cold`) ran its whole transient and then gave no figures. ngspice reported "no such vector xdut.xarray.xcell_0_0.q" and ignored 256 initial conditions.

## Cause
The extracted netlist of sq_array is flat. A cell's storage node that the schematic calls xcell_0_0.q is the net xcell_0_0_q there. The deck seeded each latch and saved the written cells under the schematic's names, so the seeds were dropped and the saves failed.

## Fix
scripts/pattern.py writes the flat names (xdut.xarray.xcell_R_C_q) into the pattern and standby decks, since the macro is judged with the array extracted. benches/pattern_post.py already looks a cell node up under both names. A run with `--schematic` would need the hierarchical names again.
