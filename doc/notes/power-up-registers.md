# Power-up stops with the register-timed enable

## Symptom
With the new access chain in circuit/sq_ctrl.sp, three runs stopped during power-up with "timestep too small", before the first clock edge.

- The read slice at ss_cold (benches/model_slice.sp typed out with the corner's models, run by hand in ngspice, schematic) stopped at 24.1 ns on port B's replica bitline. Its select register had powered up with both outputs near 0.4 V and was still resolving there, 14 ns after the ramp had ended.
- The first pattern run at ss_cold (`signoff sim signoff/squent.toml pattern --corner ss_cold`, array extracted) stopped at 17.9 ns on the complement node of cell 14,1.
- With register seeds added and the final sense-enable gate, the same run stopped at 16.1 ns on the same node.

## Cause
The transient starts from every node at 0 V, and a flop whose clock stays low holds whatever its slave latch settles to as the supply ramps. At low supply the latches have little gain, so busy and the dummy register follow a little over half the supply up the ramp and the wordline enable reaches 0.44 V at 10 ns. Every row of both ports then opens to about 0.9 V at 10.7 ns, while the bitline precharge is still off and the lines sit near 0.2 V, until the replica trips and resets busy. A cell disturbed by that opening flipped late, and its flip stopped the integrator, as a write's flip did before reltol was tightened (doc/notes/write-flip-timestep.md). The old control opened the rows in the same way. Its runs happened to pass.

## Fix
Two changes to the pattern deck, both in scripts/pattern.py:

- register_seeds puts 50 mV on the slave latch of every other register and on the complement node of busy and of the dummy register, as the cells and DOUT latches were already seeded. This removed the slice's stop and the first pattern stop, but not the third.
- The supply sources keep their 0.2 ns breakpoints from the end of the ramp to 30 ns (SETTLE_NS), so the late flip is taken in short steps. The deck of the third run, rerun by hand in ngspice with only this change, ran clean past 25 ns, where the unchanged deck stopped at 16.1 ns again. The grid adds about a hundred time points to a run.

The seeds pick a power-up state and the grid keeps the integrator on it. Neither keeps busy low through the ramp, so the rows still open once at power-up. Clearing busy at power-up would need a reset that the macro does not have.

The model bench's read deck is typed out from the same harness by scripts/model_deck.py, which now takes the pattern bench's form of it, with the register seeds, the DOUT seeds on the latch node and the settle grid, less the threshold probes. The read slice takes the same register seeds on its own control instances and the same grid, and the clock skew sweep takes the pattern bench's deck whole (the note Timed model and its bench, section "Power-up of the model's decks").

The standby deck, typed out by the same script without the pattern bench's additions, still seeded the node q of the odd bits of the old NAND2 latch. ngspice ignored those eight seeds with a warning, and signoff voided the standby run for it in the clean-clone CI run of commit bda7fb4. Every deck of the script now seeds the DOUT node of the odd bits.

## The model's read slice
The read slice of the model bench reads two cells of column 0 that it never writes, so it needs the cells' power-up data. After the cell's access devices grew, the bench failed at three of the five corners, tt among them, with "port A lacks a timed read alone" in the clean-clone CI run of commit 119afa9, since both reads of port A gave the same bit and DOUT never moved. Busy and its dummy, seeded with 50 mV, sat near 0.4 V through the ramp and resolved only when the supply reached 0.84 V at tt. Until then every wordline of both ports stood open on bitlines still near 0.25 V, and the cells came up alike, since the lines of each pair rose unequally afterwards. The slice now seeds both registers with 300 mV (scripts/model_deck.py, slice_register_seeds), they resolve low before any wordline opens, and the model bench passes at tt (`signoff sim signoff/squent.toml model --corner tt`, commit 0ffbaab). The pattern bench writes every cell before it reads it and keeps the 50 mV seeds.
