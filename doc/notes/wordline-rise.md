# Wordline rise over its budget at ss_cold

## Symptom
The plan gives sq_wldrv a 10-90% wordline rise of at most 150 ps at ss_cold. The block's own bench (benches/wordline_driver.sp, a full row of 16 cells, the predecoders and the enable gate of sq_ctrl, run by scripts/crossings.py) measured 199.5 ps at ss_cold, 166.7 ps at fs_cold and 159.9 ps at fs_hot, all from the schematic.

## Cause
The driver's 3 um PMOS was sized against a 25 fF estimate and a hand calculation at tt. The row carries 32 access gates, about 12 fF of wire and the driver's own drain, near 30 fF, and at 0.9 V and -40 C the slow PMOS gives less than half its tt current.

## Fix
The driver PMOS is 6 um in two fingers, its NMOS 2.5 um, and the buffer before it 2.0 and 1.0 um so that row_b falls about as fast as the wordline rises. The same bench at ss_cold then gave 129 ps rise, 128 ps fall and 1.28 ns from enable to wordline (1.27 ns before). Runs by hand in ngspice on the crossing deck of ss_cold, schematic.

| Driver PMOS | Driver NMOS | Buffer P/N | Rise (ps) | Fall (ps) |
|---|---|---|---|---|
| 3.0 um | 1.5 um | 1.0/0.5 um | 199.5 | 191.2 |
| 4.5 um | 2.0 um | 1.5/0.75 um | 155.4 | 154.1 |
| 6.0 um | 2.5 um | 2.0/1.0 um | 135.3 | 133.5 |
| 6.0 um, two fingers | 2.5 um | 2.0/1.0 um | 129.3 | 128.2 |

The replica wordline has the same driver, so the replica still leaves with a row.

## Again on the extracted row
Once the array was drawn, the extraction put 9.4 fF between the two ports' wordlines of a row, which run side by side on Metal2, and 5 fF to ground. With those loads the column benches (scripts/column_deck.py), where the other port holds the row open, measured a rise of 158.4 ps in the write column and 156.1 ps in the read column at ss_cold with the 6 um driver. The driver is now 8 um in two fingers with a 3.0 um NMOS and a 2.6/1.3 um buffer, which gave 138.2 ps in the write column at ss_cold (10 um gave 132.6 ps). Hand runs in ngspice on the crossing deck, schematic cells with the extracted wire loads.
