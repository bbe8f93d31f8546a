# Offset from the DOUT latch

## Symptom

With the a21oi DOUT latch of the new access chain (doc/notes/access-chain.md), the offset bench's mean offset at tt came to -2.72 and -3.53 mV for seeds 1 and 2, against 0.27 and -0.43 mV with the old NAND2 loads. The second seed missed the row sense_offset_mean (within 3 mV of zero).

## Cause

The latch loaded the two amplifier nodes with different gates. sa_t drove an inverter and sa_c drove A1 of the a21oi, whose input looks different with A2 (the holding inverter's output) high or low. Offset runs without mismatch, with each A2 state held in the bench, gave the systematic part:

| Corner | A2 high (mV) | A2 low (mV) |
|---|---|---|
| tt | -3.04 | -23.8 |
| ss_cold | -0.77 | -6.6 |
| ff_hot | -0.55 | -37.3 |

So the offset followed the stored bit, and the bench had held the milder state. The old SR latch of two NAND2s had the same kind of fault, since the other input of each NAND is the latch state and the two are always opposite, but the bench held both other inputs high and never showed it.

## Fix

Each amplifier node now carries a mirror of the other node's gates. sa_c drives an inv_1 into nothing but the B1 input of a second a21oi_2, and sa_t drives that a21oi's A1, whose A2 is the same holding net as the real gate's. sa_t and sa_c then see the same gates with the same states in every cycle and through every edge. The inverter of sa_t went from inv_2 to inv_1, so each node carries one inv_1 and one a21oi_2 input, 5.6 um of gate against 3.7 um before.

The offset bench now holds A2 low, the state that was worse, and the zscore copies hold it high.

| Run | Corner | Mean, seeds 1 / 2 (mV) | Sigma, seeds 1 / 2 (mV) |
|---|---|---|---|
| `signoff sim signoff/squent.toml offset --corner tt --samples 2`, A2 low | tt | -0.02 / 0.28 | 4.28 / 3.83 |
| the same at ff_hot, A2 low | ff_hot | 0.33 / 0.51 | 4.65 / 4.56 |
| the same on a copy of the tree with A2 held high | ff_hot | 0.27 / 0.41 | 4.97 / 4.49 |

All figures come from the schematic amplifier with its read load.
