# Access chain of the port control

## Design

A read on one port runs through this chain in circuit/sq_ctrl.sp, each step started by the one before it:

1. The clock loads the address, mode and data registers, busy, and a dummy register of the same flop.
2. The wordline enable rises once busy and the dummy register are set. The predecoders and the selected row driver open the wordline, and the replica wordline leaves with it.
3. The replica bitline falls to the trip inverter's threshold. The trip turns the selected read pass off through the isolation line.
4. SAE is taken from the far end of the isolation lines through one gate and one inverter.
5. The amplifier resolves, and its falling node sets the DOUT latch.

Writes follow the same enable. The write drivers and the write pass wait for the wordline enable, which waits for the registers, so the address, data and select registers have settled before either moves.

### Wordline enable

The fixed delay gate (sg13g2_dlygate4sd1_1) is gone. A dummy register, xready, is the same sg13g2_dfrbp_1 as the address, select and mode registers. Its Q is the later of the flop's two outputs (Q_N drives Q through one more inverter), and it carries 5.2 um of gate, more than the most loaded register line (write_mode, 4.4 um). The enable is a NAND2 of busy and the dummy's Q and an inverter, so it rises at least two gates after the slowest register output has settled, at every corner.

The dummy's D is the access enable, not a tie to vdd. A flop with D high would load a 1 in every idle cycle, and since busy clears it only at the trip, the next access after an idle cycle would open on busy alone. With D on the enable it clears with busy and loads only when busy does.

### Sense enable

SAE stays causal. It is taken from the far end of the isolation lines through an sg13g2_a22oi_1 and an sg13g2_inv_2, in place of the AND4 and buf_4. Each branch of the a22oi is one isolation line over its allow input, which is the half's select, read_mode and the trip (sg13g2_and3_1). Only the selected half's allow is high, so the gate waits on the selected line alone. The allow inputs keep SAE low in writes, where both lines are high, and while the select register changes at the start of a read. They come from the trip two gates before the isolation line does.

The order with the read pass is kept by threshold, not by a matched delay. The read pass turns off when its gate passes V_BL - |V_tp|, while a tail conducts from V_tn. The a22oi's two-high NMOS stacks put its switching point above half supply, and the inverter's delay covers the rest of the line's rise. At ff_hot that leaves 58 ps between the line passing VDD - |V_tp| (81% of the supply there) and SAE passing V_tn (21%).

### DOUT latch

DOUT is the latch node itself, the output of an sg13g2_a21oi_2, with an sg13g2_inv_1 from DOUT back to A2 to hold it. sa_c drives A1 and an sg13g2_inv_1 of sa_t drives B1.

| Amplifier result | Path to DOUT |
|---|---|
| sa_c falls (a 1) | the a21oi's PMOS stack of A1 and B1 pulls DOUT up |
| sa_t falls (a 0) | the inverter of sa_t turns on B1's single NMOS, which pulls DOUT down |
| both high | the inverter of DOUT holds it through A2 |

A falling bit no longer waits for the other half of an SR latch, and neither edge passes an output buffer. A rising bit passes one gate and a falling bit passes the inverter of sa_t and the same gate. A CMOS gate turns a falling input into a rising output, so a falling DOUT needs two inversions after a falling amplifier node. A write leaves both amplifier nodes high, so DOUT holds through writes, and the nodes fall once per read, so DOUT changes at most once per read. In every run below, no bit of DOUT crossed half supply more than once in a cycle, none crossed in a write cycle, and a held bit moved by at most 44 mV, counted from the waveforms of the five pattern runs below.

Each node also carries a mirror of the other node's gates: sa_c drives an inv_1 into B1 of a second a21oi_2, and sa_t drives that gate's A1, with A2 on the same holding net. Without the mirror the latch loaded the two nodes with different gates in a state that followed the stored bit, which gave the amplifier an offset of up to -37 mV at ff_hot (doc/notes/dout-latch-offset.md). With it the two nodes see the same gates in the same state.

## Sizes

| Instance | Cell | Load | Reason |
|---|---|---|---|
| xready | sg13g2_dfrbp_1 | enable NAND2, one AND3 input | Same flop as the registers it stands for, at least their largest load |
| xenable_b, xenable | sg13g2_nand2_2, sg13g2_inv_4 | 16.7 um of NAND3 enable gates | Two stages at a fanout near 2. The and2_2 took 0.47 ns at ss_cold from its input at half supply, the nand2_2 and inv_4 0.37 ns |
| xsae_allow0, xsae_allow1 | sg13g2_and3_1 | one a22oi input | Off the critical path |
| xsae_gate | sg13g2_a22oi_1 | inv_2 input | Two-high stacks. A nand3_1 of both lines and one allow was 0.06 ns slower at ss_cold |
| xsae_drv | sg13g2_inv_2 | eight tails of 0.7 um and 11.8 fF of wire, about 20 fF | An inv_4 or inv_8 loads the first gate more than it speeds SAE. Isolation to SAE at ss_cold was 0.51 ns with the inv_2, 0.60 with the inv_4 and 0.82 with the inv_8 |
| xq0 to xq7 | sg13g2_a21oi_2 | DOUT pin, holding inverter | The rising bit crosses its series PMOS stack. The a21oi_1 gave 0.73 ns from SAE to a rising DOUT at ss_cold, the a21oi_2 0.62 ns |
| xfall0 to xfall7 | sg13g2_inv_1 | B1 of the a21oi_2 | One inv_1 and one a21oi_2 input on each node with the mirror, 5.6 um of gate |
| xmirror_fall0 to 7, xmirror_q0 to 7 | sg13g2_inv_1, sg13g2_a21oi_2 | nothing | The other node's gates, so both nodes carry the same load in every state |
| xqb0 to xqb7 | sg13g2_inv_1 | A2 | Holds DOUT only |

The timings in this table come from the read slice at ss_cold (benches/model_slice.sp with the corner's models, run by hand in ngspice, schematic column 0 and replica with the extracted wire loads), one variant at a time.

## One read, event by event

Port A, cycle 15 of the pattern, reads address 0, which port B wrote to FF in cycle 12, after reading 00 there in cycle 8, so every bit of DOUT rises. Port B reads the same row 0.25 ns later. It is the slowest read of the pattern at ss_cold. Times from the clock pin at half supply. The runs are `signoff sim signoff/squent.toml pattern --corner ss_cold` and `--corner ff_cold`, array extracted, waveforms read by hand. Levels at half supply unless the row says otherwise.

| Event | ss_cold (ns) | ff_cold (ns) |
|---|---|---|
| Clock | 0 | 0 |
| Busy | 0.790 | 0.154 |
| Dummy register | 0.882 | 0.171 |
| Wordline enable | 1.238 | 0.250 |
| Wordline 0 | 2.706 | 0.544 |
| Trip | 3.080 | 0.606 |
| Isolation line past VDD - \|V_tp\| | 3.709 | 0.757 |
| SAE past V_tn | 4.209 | 0.835 |
| SAE at half supply | 4.188 | 0.849 |
| Last amplifier node down to half supply | 4.448 | 0.903 |
| Last DOUT bit | 4.836 | 0.969 |

## Isolation before SAE at the thresholds

The pattern deck now carries two probes typed out by scripts/pattern.py: a PMOS of the read pass's size (1.0/0.13 um) and an NMOS of the tail's size (0.7/0.13 um), each diode-connected on a constant current of 100 nA per square from the bench supply, switched on after the ramp. The PMOS's gate sits at VDD - |V_tp| and the NMOS's at V_tn, at the corner and temperature of the run. benches/pattern_post.py times the selected isolation line rising past the first and SAE rising past the second, at each instant's probe level, and prints the smallest difference over the pattern's reads as isolation_to_sae_ps. A probe outside 5 to 95% of the supply fails the run, and a deck without probes (the model bench's short read) prints no such figure.

| Corner | VDD - \|V_tp\| | V_tn |
|---|---|---|
| ss_cold | 0.368 V (41%) | 0.521 V (58%) |
| ff_cold | 0.923 V (70%) | 0.403 V (30%) |
| ff_hot | 1.064 V (81%) | 0.280 V (21%) |

At ss_cold the thresholds are near half supply and the margin is large. At ff_hot the line must climb to 81% while the tails start at 21%, which is the case of review finding W3. The old AND4 and buf_4 chain, measured at the same thresholds in the read slice, gave 870 ps at ss_cold, 151 ps at ff_cold and 153 ps at ff_hot. The new chain gives less margin at ff because it is faster, and it stays positive at every corner.

## Pattern figures

`signoff sim signoff/squent.toml pattern --corner CORNER --out build/runs/pattern_CORNER`, array extracted, periphery schematic, with the committed deck. The figure in brackets is the one before this change, the extracted column of the README from the CI run of commit 0f26b65. Its isolation figure was taken at half supply on both edges, so it is not comparable with the new one.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Errors (bits) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| Bits compared | 232 (232) | 232 (232) | 232 (232) | 232 (232) | 232 (232) |
| Clock to DOUT (ns) | 1.50 (1.87) | 4.84 (6.03) | 3.97 (4.98) | 0.99 (1.24) | 1.09 (1.38) |
| dV at SAE, same-row reads (mV) | 237 (233) | 155 (155) | 164 (160) | 272 (268) | 242 (237) |
| Isolation past VDD - \|V_tp\| to SAE past V_tn (ps) | 108 (251) | 454 (835) | 330 (681) | 67 (168) | 58 (188) |
| Row closed to precharge (ps) | 184 (183) | 594 (587) | 484 (483) | 127 (126) | 138 (138) |
| Write overlap over three flip times | 4.61 (4.70) | 4.22 (4.21) | 4.44 (4.49) | 4.52 (4.59) | 4.63 (4.70) |
| SAE to release over three resolve times | 3.09 (3.39) | 3.12 (3.42) | 2.87 (3.09) | 3.06 (3.39) | 2.63 (2.87) |
| Idle wordline peak (mV) | 0.0011 (0.001) | 0.0003 (0.0002) | 0.0016 (0.002) | 0.0014 (0.001) | 0.0257 (0.03) |
| Supply current, both ports reading (uA) | 255 (243) | 179 (172) | 184 (176) | 291 (277) | 326 (306) |

dV at SAE moves by 4 mV at most, since the path from the trip to isolation is unchanged and the amplifier's nodes freeze at isolation. The release ratio fell, from 2.87 to 2.63 at ff_hot and from 3.39 to 3.06 at ff_cold, and holds its bound of 1 with room. The wider DOUT gates add about 2.5 fF to each amplifier node, which slows the resolve. The first cut below, with the smaller gates, gave 2.88 at ff_hot. The supply current rose by 12 uA at tt (255 against 243 uA, bound 350 uA) for the larger DOUT gates and the allow gates.

The model bench at ss_cold (`signoff sim signoff/squent.toml model --corner ss_cold`, its short read on the extracted array) ran with the new control and gave a transistor access of 4.818 ns on port A and 4.753 ns on port B, a model access of 4.834 ns and an error of 0.65%. That bench still took its margin from the slice, before it took the zscore decks. Its read deck still seeds the DOUT node q of the odd bits, which no longer exists, and ngspice ignores those eight seeds with a warning.

## First cut

The first version (commit 74205bf) had an sg13g2_nand3_1 of both lines and one allow (trip and read_mode, an sg13g2_and2_1) before the inv_2, and an a21oi_1 latch with inv_1 inputs. Its pattern deck had the register seeds of busy and the dummy but not the settle grid. Same commands, array extracted:

| Corner | Clock to DOUT (ns) | dV (mV) | Isolation to SAE at the thresholds (ps) | Row closed to precharge (ps) | Write overlap ratio | Release ratio |
|---|---|---|---|---|---|---|
| ss_cold | 4.990 | 155.0 | 539.9 | 591.7 | 4.18 | 3.11 |
| ff_cold | 1.004 | 269.8 | 78.9 | 126.3 | 4.46 | 3.26 |
| ff_hot | 1.108 | 239.4 | 69.2 | 138.4 | 4.58 | 2.88 |

All three had 0 errors in 232 bits.

## With the mirror on the DOUT latch

The DOUT latch now carries a mirror of the other node's gates on each amplifier node (doc/notes/dout-latch-offset.md), and the inverter of sa_t is an inv_1. `signoff sim signoff/squent.toml pattern --corner ss_cold`, array extracted, gave 0 errors in 232 bits, a clock to DOUT of 4.89 ns (4.84 ns without the mirror), dV at SAE of 152.8 mV (154.7 mV), isolation to SAE of 454 ps, row closed to precharge of 590 ps, a write overlap ratio of 4.21 and a release ratio of 2.96. The other corners come from the CI run (README).

## Faster wordline path, tried and left out

We tried a faster predecoder and row driver on a branch of the design. It met the 4.5 ns at ss_cold, but it cut the write margin by a factor of three, so the design keeps the NAND3 predecoder. This section records the attempt.

### Design tried

Enable to wordline took 1.47 ns of the 4.84 ns at ss_cold, through four gates: the predecoder's NAND3, the row NOR2, the buffer and the driver. The read's access time follows the replica wordline, not the row's, since the replica trip starts isolation and SAE. The row's wordline sets the window that makes dV. So the replica path must get faster, and the row path must get faster by at least as much.

- Each predecoder output became a static NOR2 of two address bits and a NAND2 of that decoded bit and the enable (circuit/sq_predec.sp). The decoded bit settles while the enable waits for the registers, so only the NAND2 sits on the enable path. It is a two-high stack with the enable on top, sized as the kit's sg13g2_nand2_2 (2.24/1.44 um).
- Each address line drives two NOR2 inputs of 1.12/0.74 um, the 3.72 um of gate that its two NAND3 inputs were. The dummy register of sq_ctrl still carries more than any address register.
- The row NOR2's series PMOS pair went to 2.24 um each, twice as wide (circuit/sq_wldrv.sp). The buffer and the 8 um driver kept their sizes.
- The replica wordline started in an sg13g2_nand2_2 with the enable on its top input and the bottom input on vdd, as a selected output's decoded bit is (REPLICA WORDLINE of circuit/sq_ctrl.sp). It drives the same sq_wldrv as a row, so the replica follows the row gate for gate.

The port lists of sq_predec and sq_wldrv stayed the same.

### Replica against the row

In the design as it stands the replica wordline does not leave with a row's. It rises 200 to 266 ps ahead of the selected row at ss_cold in the read slice. A predecode line carries four NOR inputs and the replica select one, and a selected row's NOR has both inputs falling while the replica's has one input on vss. With the NAND2 the lead fell to 107 to 147 ps at ss_cold and to 24 to 37 ps at ff. The row opened earlier within the window, and dV rose at every corner.

### Decoded bit before the enable

The decoded bit adds one gate on the address path, against the NAND2 and inverter of the enable. An output that is deselected must fall before the enable rises, or the old row opens for a moment. In the read slice (benches/model_slice.sp with the corner's models, run by hand in ngspice, schematic column 0 and replica with the extracted wire loads), at half supply:

| Corner | Deselected bit falls before the enable (ps) | Selected bit rises before the enable (ps) |
|---|---|---|
| ss_cold | 287 to 394 | 233 to 275 |
| ss_hot | 236 to 327 | 201 to 225 |
| ff_hot | 73 to 97 | 60 to 68 |
| ff_cold | 66 to 91 | 58 to 61 |

At ff_hot the deselected predecode line dips by at most 24 mV. The 55 to 61 mV on port A's idle row 0 in the slice's third cycle is coupling from port B's wordline of the same row, the same before and after the change.

### Attempts

Each row is a hand run in ngspice of a short deck of our own at ss_cold (mos_ss, 0.9 V, -40 C): the enable NAND2 and inverter of sq_ctrl with their other loads, both predecoders with their wire, the 16 row drivers, row 0 with 16 schematic cells and its extracted wire load, and the replica wordline on sq_repcol with its extracted loads. Times run from the enable NAND2's input at half supply. The replica gate is the kit cell of the predecoder's size in each row.

| Predecoder gate and row NOR2 | Enable NAND2 input to enable (ps) | to row 0 (ps) | to replica wordline (ps) | Replica less row (ps) | Row rise 10-90% (ps) | Row fall (ps) |
|---|---|---|---|---|---|---|
| NAND3 1.12/0.74, NOR2 PMOS 1.12 (before) | 314 | 1807 | 1545 | -263 | 126 | 131 |
| NAND3 1.12/0.74, NOR2 PMOS 2.24 | 314 | 1776 | 1433 | -342 | 119 | 130 |
| NAND2 1.12/0.74, NOR2 PMOS 1.12 | 314 | 1477 | 1297 | -181 | 124 | 130 |
| NAND2 2.24/1.44, NOR2 PMOS 1.12 | 348 | 1281 | 1174 | -107 | 123 | 129 |
| NAND2 2.24/1.44, NOR2 PMOS 1.68 | 348 | 1235 | 1106 | -129 | 119 | 129 |
| NAND2 2.24/1.44, NOR2 PMOS 2.24 (chosen) | 348 | 1205 | 1062 | -143 | 117 | 129 |
| NAND2 2.24/1.44, NOR2 PMOS 3.0 | 348 | 1212 | 1043 | -169 | 116 | 129 |
| NAND2 4.48/2.88 (two nand2_2 for the replica), NOR2 PMOS 2.24 | 415 | 1175 | 1087 | -87 | 117 | 129 |
| NAND2 2.24/1.44, NOR2 PMOS 2.24, buffer 2.0/1.5 um, driver 8/2.5 um | 348 | 1205 | 1028 | -142 | 109 | 157 |

- The NAND3 with a wider NOR gains 112 ps on the replica but puts the row 342 ps behind it, which would cost dV.
- The NAND2 at the kit's nand2_2 size takes 371 ps off the replica. Its enable gates double the enable's load (33.1 um against 16.7 um), which costs 34 ps in the enable's inverter.
- A NAND2 twice as wide again is slower in all, because the enable's sg13g2_inv_4 then takes 67 ps more.
- A NOR PMOS of 3.0 um gains 19 ps and puts the row 26 ps further behind the replica.
- A smaller buffer and driver NMOS gain 34 ps and slow the row's fall to 157 ps. We kept the driver of the wordline rise note.

### Read slice

benches/model_slice.sp with the corner's models, run by hand in ngspice, schematic column 0 and replica with the extracted wire loads. Worst read of each corner, before and after, with the worst dV at isolation of the four reads of each port.

| Corner | Clock to DOUT before (ns) | after (ns) | Enable to row, after (ns) | Lowest dV before (mV) | after (mV) |
|---|---|---|---|---|---|
| ss_cold | 4.852 | 4.361 | 0.82 to 0.86 | 157.4 | 163.5 |
| ss_hot | 3.989 | 3.599 | 0.68 to 0.71 | 174.7 | 189.1 |
| ff_cold | 0.989 | 0.904 | 0.17 to 0.18 | 269.0 | 297.7 |
| ff_hot | 1.094 | 1.000 | 0.19 to 0.20 | 248.9 | 278.5 |

### Pattern figures

`signoff sim signoff/squent.toml pattern --corner CORNER --out build/runs/pattern_CORNER` on a copy of the tree with the attempt, array extracted, periphery schematic. The figure in brackets is that of the pattern figures above, without the attempt.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Errors (bits) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| Bits compared | 232 (232) | 232 (232) | 232 (232) | 232 (232) | 232 (232) |
| Clock to DOUT (ns) | 1.37 (1.50) | 4.35 (4.84) | 3.59 (3.97) | 0.90 (0.99) | 1.00 (1.09) |
| dV at SAE, same-row reads (mV) | 266 (237) | 163 (155) | 182 (164) | 309 (272) | 273 (242) |
| Isolation past VDD - \|V_tp\| to SAE past V_tn (ps) | 108 (108) | 452 (454) | 330 (330) | 67 (67) | 57 (58) |
| Row closed to precharge (ps) | 194 (184) | 625 (594) | 512 (484) | 133 (127) | 145 (138) |
| Write overlap over three flip times | 1.72 (4.61) | 1.34 (4.22) | 1.55 (4.44) | 1.71 (4.52) | 1.86 (4.63) |
| SAE to release over three resolve times | 3.23 (3.09) | 3.18 (3.12) | 2.99 (2.87) | 3.24 (3.06) | 2.84 (2.63) |
| Idle wordline peak (mV) | 0.0011 (0.0011) | 0.0003 (0.0003) | 0.0016 (0.0016) | 0.0014 (0.0014) | 0.0257 (0.0257) |
| Supply current, both ports reading (uA) | 261 (255) | 183 (179) | 188 (184) | 298 (291) | 334 (326) |

Every run gave 0 errors in 232 bits.

Clock to DOUT at ss_cold was 4.35 ns, inside the 4.5 ns asked, and 3.59 ns at ss_hot. These runs had the DOUT latch without its mirror. dV rose at every corner, since the row opened closer to the replica. Isolation to SAE moved by 2 ps at most, as the path from the trip on is unchanged. The supply current rose by 6 uA at tt (261 against 255 uA, bound 350 uA) for the wider predecoder and NOR gates.

The write overlap ratio fell from 4.22 to 1.34 at ss_cold and from 4.44 to 1.55 at ss_hot, though it still held its bound of 1. The overlap itself stayed near 3.5 ns. The write drivers take the wordline enable through an AND2, a buffer and sq_wdrv, about 1.2 ns at ss_cold. The old row path took 1.47 ns from the enable and opened after the bitline had fallen. The new one took 0.83 ns and opened first, so the cell waited for the driver with its row open. In the worst write at ss_cold (port A, cycle 13, times from the clock edge) the wordline opened at 2.095 ns, the driven bitline reached half supply at 2.473 ns, the cell flipped at 2.967 ns and the wordline closed at 5.980 ns. Starting the write drivers from an earlier signal than the wordline enable would restore the order. We left the change out, because the write margin at the slow corners is what the low-supply mode will spend, and the five-sigma write at sf was recorded with the old order.

### Read z-score

The zscore bench's read column types its own row path, a kit NAND3 with three idle NOR inputs of 1.12 um on its select line, in scripts/zscore_deck.py. With the attempt and that generator unchanged, the row opened about 370 ps later than the replica, and `signoff sim signoff/squent.toml zscore --corner ss_cold` gave a worst z of 5.90 over both seeds (6.41 at best), against 6.62 (7.44) on the tree without the attempt in the same session. Both runs are schematic with extracted wire loads. With the row of that deck changed to an sg13g2_nand2_2 with its bottom input on vdd and the idle NOR PMOS load to 6.72 um, as the predecoder of the attempt is, the same run gave 6.68 (7.57), in a copy of the tree under build/. The deck would have had to follow the predecoder.

### Wordline driver bench

benches/wordline_driver.sp, with sq_ctrl's enable NAND2 and inverter and the replica NAND2 of the attempt, run the way the wordline rise note says, on the crossing deck of ss_cold (scripts/crossings.py's deck at mos_ss, 0.9 V, -40 C, run by hand in ngspice), schematic with row 0's extracted load:

| Circuits | Rise 10-90% (ps) | Fall (ps) | Enable to wordline (ps) |
|---|---|---|---|
| Before | 118.9 | 120.4 | 1487 |
| Attempt | 110.7 | 119.3 | 853 |

The rise stayed inside its 150 ps budget. The committed bench keeps the design's gates.

## What is left

Clock to DOUT at ss_cold is 4.89 ns with the mirror, against the 4.5 ns asked, 1.1 ns shorter than the 6.03 ns before. We made these attempts, each recorded above:

| Attempt | Clock to DOUT at ss_cold (ns) | Why it is not the design |
|---|---|---|
| First cut: enable from a dummy register, SAE through a NAND3 and an inverter, a21oi_1 latch | 4.99 | Slower than the second |
| SAE through an a22oi, a21oi_2 latch | 4.84 | Its amplifier offset followed the stored bit, up to -37 mV |
| The same with the mirror on the DOUT latch | 4.89 | The design |
| NAND2 predecoder and wider row NOR2, on the second attempt | 4.35 | Write overlap ratio 1.34 at ss_cold against 4.22 |

The access aim stays in signoff/pending. The way to it is the faster row path together with write drivers that start ahead of the wordline, so the write keeps its order. Two more points remain:
- Trip to isolation takes 0.63 ns. It is most of the window that makes dV, so shortening it costs dV unless the replica is retimed with it.
- The replica wordline leaves 200 to 266 ps ahead of a row at ss_cold. Matching it closer would add dV.
