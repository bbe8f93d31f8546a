# Write wordline too short for the flip at sf

## Symptom
In a write the wordline and the driven bitline overlap for the wordline pulse. The plan asks for at least three flip times of the cell. The one-column write bench (benches/write_column.sp, the other port holding the row open on floating bitlines) gave an overlap of 1.38 ns against a flip time of 0.39 ns at sf, 0.9 V, -40 C, a ratio of 1.17. With 50 seeds of mismatch the ratio fell below 1 in 11 seeds at sf, -40 C, and in 4 at sf, 125 C, worst 0.69. Every cell still wrote. Schematic, runs of scripts/crossings.py.

## Cause
The write pulse was the replica time, the same as a read's. A read needs only the bitline split that the amplifier resolves, but a write must carry the cell through its flip, which at sf with a weak access device and a strong pull-up takes up to 0.6 ns. The replica tracks the read, not the flip.

## Fix
In a write the busy flop is reset two delay cells (sg13g2_dlygate4sd3_1) after the replica trip, through an sg13g2_o21ai_1 that passes the trip at once in a read (circuit/sq_ctrl.sp). The read path keeps its timing. The write bench then gave, from the schematic. The figures before come from the earlier crossing run, those after from hand runs in ngspice on the crossing decks with the wider wordline driver of doc/notes/wordline-rise.md as well.

| Crossing | Wordline pulse before (ns) | after (ns) | Overlap ratio before | after |
|---|---|---|---|---|
| sf, 0.9 V, -40 C | 1.56 | 2.76 | 1.17 | 2.37 |
| ss, 0.9 V, -40 C | 2.15 | 3.61 | 1.61 | 3.23 |
| ff, 1.32 V, -40 C | not run | 0.98 | not run | 3.30 |

One delay cell gave a ratio of 1.85 at sf, -40 C, which the mismatch spread could still take under 1. The write cycle lengthens by about 1.4 ns at ss_cold, well inside the 20 ns cycle.
