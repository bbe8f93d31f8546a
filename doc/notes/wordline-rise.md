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
