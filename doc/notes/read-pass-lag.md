# Amplifier input lags the bitline

## Symptom
The pattern bench measured 201 mV at the amplifier inputs at ss_cold, while the cell current of 17 uA on about 30 fF over the window to isolation predicts more than twice that.

## Cause
A one-column read deck at ss_cold (16 schematic cells, wire loads, sq_precharge, sq_colmux, sq_sense, the wordline through sq_wldrv and isolation 0.6 ns after the wordline) gave 354 mV between the bitlines at isolation but 212 mV between the amplifier nodes. The 1 um PMOS read pass has little gate drive at 0.9 V, -40 C, and with the 19 fF amplifier node it lags the bitline by about 0.24 ns. The node therefore holds about 60% of the bitline differential when the pass turns off.

## Fix
None yet. Every row holds with margin (201 mV against the 90 mV limit). A wider read pass would shorten the lag at the cost of bitline capacitance, and a shorter trip-to-isolation chain would cut the bitline swing that the lag wastes (see the replica-size note). The zscore window, which ignores the lag, is listed in signoff/pending.
