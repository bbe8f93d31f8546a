# Array row failed on undrawn loads

## Symptom
The first whole run of signoff/squent_array.toml passed DRC, LVS and extraction, and the array bench read 0 errors, but the row array_read failed with "sq_wldrv, sq_precharge, sq_colmux, sq_sense, sq_wdrv has no layout yet; met on the schematic".

## Cause
The configuration listed the array's next stage in its [library]. In a configuration of kind analog every listed cell is judged as drawn, and those blocks are not drawn.

## Fix
The array's configuration lists sq_array alone. The array bench includes the schematics of the wordline drivers, precharge, column mux, amplifier and write driver itself, as the load that the row names, and the macro's configuration judges those blocks. The same bench at ss_cold then read 0 errors with a worst bitline split of 38.6 mV at the replica trip against the row's 20 mV (`signoff sim signoff/squent_array.toml array --corner ss_cold`, extracted array).
