# Power-up stops with the register-timed enable

## Symptom
With the new access chain in circuit/sq_ctrl.sp, two runs stopped during power-up with "timestep too small", before the first clock edge.

- The read slice at ss_cold (benches/model_slice.sp typed out with the corner's models, run by hand in ngspice, schematic) stopped at 24.1 ns on port B's replica bitline. Its select register had powered up with both outputs near 0.4 V and was still resolving there, 14 ns after the ramp had ended.
- The first pattern run at ss_cold (`signoff sim signoff/squent.toml pattern --corner ss_cold`, array extracted) stopped at 17.9 ns on the complement node of cell 14,1.

## Cause
The transient starts from every node at 0 V, and a flop whose clock stays low holds whatever its slave latch settles to as the supply ramps. Nothing seeded the registers, so one of them could sit near its metastable point well after the ramp. In the pattern, busy and the dummy register rose to half supply during the ramp, the wordline enable reached 0.44 V, and every row of both ports opened to about 0.85 V at 10.7 ns until the replica tripped and reset them. A cell disturbed by that opening then flipped late, and the flip stopped the integrator, as a write's flip did before reltol was tightened (doc/notes/write-flip-timestep.md). The old control opened the rows in the same way. Its runs happened to pass.

## Fix
The pattern deck seeds 50 mV on the slave latch of every other register, and on the complement node of busy and of the dummy register (register_seeds in scripts/pattern.py), as the cells and DOUT latches were already seeded. A power-up run of the same ss_cold deck then ran clean to 30 ns, and the pattern runs of the access-chain note ran through. The seeds pick a power-up state only. They do not keep busy low through the ramp, which still reaches half supply, so the rows still open once at power-up. Clearing busy at power-up would need a reset that the macro does not have.

The model bench's read deck is typed out from the same harness but by scripts/model_deck.py, which this change leaves alone, so it has no register seeds yet.
