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

The model bench at ss_cold (`signoff sim signoff/squent.toml model --corner ss_cold`, its short read on the extracted array) ran with the new control and gave a transistor access of 4.818 ns on port A and 4.753 ns on port B, a model access of 4.834 ns, an error of 0.65% and a model z of 8.79. Its read deck still seeds the DOUT node q of the odd bits, which no longer exists, and ngspice ignores those eight seeds with a warning.

## First cut

The first version (commit 74205bf) had an sg13g2_nand3_1 of both lines and one allow (trip and read_mode, an sg13g2_and2_1) before the inv_2, and an a21oi_1 latch with inv_1 inputs. Its pattern deck had the register seeds of busy and the dummy but not the settle grid. Same commands, array extracted:

| Corner | Clock to DOUT (ns) | dV (mV) | Isolation to SAE at the thresholds (ps) | Row closed to precharge (ps) | Write overlap ratio | Release ratio |
|---|---|---|---|---|---|---|
| ss_cold | 4.990 | 155.0 | 539.9 | 591.7 | 4.18 | 3.11 |
| ff_cold | 1.004 | 269.8 | 78.9 | 126.3 | 4.46 | 3.26 |
| ff_hot | 1.108 | 239.4 | 69.2 | 138.4 | 4.58 | 2.88 |

All three had 0 errors in 232 bits.

## What is left

Clock to DOUT at ss_cold is 4.84 ns against the 4.5 ns asked, though 1.2 ns shorter than before. At ss_hot it is 3.97 ns against 4.98 ns before. In the read above, the control sets clock to enable (1.24 ns), isolation to SAE (0.48 ns) and SAE to DOUT (0.65 ns). The rest lies in blocks that this change does not touch:

- Enable to wordline takes 1.47 ns at ss_cold, 0.59 ns of it in the predecoder's NAND3 (three-high, enable on top, 12 fF of predecode wire and four NOR inputs) and 0.56 ns in the row NOR2's series PMOS (read slice at ss_cold). A NAND2 predecoder or a wider NOR would take several hundred ps off, and the replica's NAND3 in sq_ctrl must then follow it.
- Trip to isolation takes 0.63 ns. It is most of the window that makes dV, so shortening it costs dV unless the replica is retimed with it.
