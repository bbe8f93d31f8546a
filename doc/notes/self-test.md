# Self-test controller

## Design

rtl/sq_bist.sv tests the 32 x 8 macro through both ports from one clock. For each of four data backgrounds it runs March C- on port A, then March C- on port B, then a two-port element. A run takes 3202 clock cycles, 64.0 us at 50 MHz.

| Part | Cycles | Accesses |
|---|---|---|
| March C- on one port | 320 | up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), up(r0) over 32 words |
| Two-port element | 160 | ten steps on each of the 16 rows, both ports busy in every step |
| One background | 800 | March C- on A, March C- on B, two-port element |
| Whole run | 3202 | four backgrounds, and two cycles to the last compare |

In March C-, "0" is the background word D and "1" its complement ~D.

### Backgrounds

| Index | D | ~D |
|---|---|---|
| 0 | 0x00 | 0xFF |
| 1 | 0x55 | 0xAA |
| 2 | 0x33 | 0xCC |
| 3 | 0x0F | 0xF0 |

These are the solid background and the log2(8) = 3 further backgrounds of a word-oriented March for 8-bit words. Bit b of background k, for k from 1 to 3, is the complement of bit k-1 of b. Two different bits of a word differ in some bit of their index, so one background writes them to opposite values. March C- writes that background and its complement, so each pair of bits is written opposite in both orders, and each bit rises and falls while the other is written either way. With the solid background alone, bits 3 and 4 are always written alike, and a coupling between them cannot show.

### Two-port element

Each row has word e (ADDR[0] = 0) and word o (ADDR[0] = 1), which share the row's cells and pull-downs. The element takes a row from both words holding D back to both holding D in ten steps.

| Step | Port A | Port B | Covers |
|---|---|---|---|
| 0 | read e, D | read e, D | both ports reading e holding D |
| 1 | write o, ~D | read e, D | A writes while B reads the other half, and e after step 0 |
| 2 | read o, ~D | read o, ~D | both ports reading o holding ~D |
| 3 | read o, ~D | write e, D | B writes while A reads the other half, and o after step 2 |
| 4 | write e, ~D | read o, ~D | e to ~D |
| 5 | read e, ~D | read e, ~D | both ports reading e holding ~D |
| 6 | read e, ~D | write o, D | B writes while A reads the other half, and e after step 5 |
| 7 | read o, D | read o, D | both ports reading o holding D |
| 8 | write e, ~D | read o, D | A writes while B reads the other half, and o after step 7 |
| 9 | read o, D | write e, D | e back to D |

Every cell is read by both ports in one cycle holding each value, and the next step reads it again on one port, so a flip from the shared read shows. In steps 1, 3, 6 and 8 one port writes the complement of the word that the other port reads from the other half of the row, and each port writes each half once. A row of four steps would have been shorter, but its second write carries the same data as the word being read, which tests nothing. Steps 4 and 9 only move the row's data.

No step reads and writes one address on the two ports, since the macro returns undefined data for that. A port does read a word that the other port wrote in the cycle before (steps 1 and 2, 4 and 5, 6 and 7). Those cycles do not overlap, as the write's wordline closes within its own cycle.

### Checking

Each port has its own compare, two edges after the read is issued, as before. The controller keeps, for each access, its background index and whether its word is the complement, and rebuilds the expected word at the compare. The first miscompare ends the run with fail, the port, the address and the word read. When both ports miscompare in one cycle, port A is reported.

| Output | Meaning |
|---|---|
| done | high once the run has ended, until the next start |
| fail | high with done when a read miscompared |
| fail_port | 0 port A, 1 port B |
| fail_address | address of the failing read |
| fail_data | the word read |

## Bench

benches/logic/run.sh runs the controller in Icarus around the timed model, through the wrapper benches/logic/sq_memory_faults.sv, with one copy of the controller and macro for each case. It prints failures, unknown_outputs and run_cycles, the clock cycles from the edge that takes start to the edge that raises done in the fault-free case. A fault-free run that does not end prints no run_cycles, and the script exits non-zero.

The wrapper keeps the model fault-free and holds the faulty cell in a shadow bit, which the reads of that cell take. Three faults are new.

| Case | Class | Fault | Caught by | Reported |
|---|---|---|---|---|
| word_coupling_rise_one | coupling within a word | bit 3 of word 14 rising sets bit 4 of word 14 | background 0x55, March C- on A, element 2 after element 1 wrote AA over 55 | port A, address 14, word BA |
| read_disturb_two_port | two ports | both ports reading word 6 in one cycle flip its bit 1, after that cycle's reads | background 0x00, two-port element, step 1 of row 3 | port B, address 6, word 02 |
| write_b_read_a | two ports | port A's read of bit 6 of word 25 takes the bit that port B writes to word 24 in the same cycle | background 0x00, two-port element, step 3 of row 12 | port A, address 25, word BF |

The six faults of the earlier bench (stuck-at 0 and 1, no-rise, no-fall, the coupling fault with its victim below its aggressor, the port B read fault) are all still caught, each with its earlier port, address and word. The port B read fault is now found after 389 cycles instead of 709, because port B runs before the second background.

tests/test_logic_bench.py also runs the bench on three planted controller slips and checks that each misses its own fault and no other case.

| Test case | Slip | Missed case |
|---|---|---|
| sq_bist_solid_backgrounds.patch | backgrounds 0x00, 0xFF, 0x00, 0xFF | word_coupling_rise_one |
| sq_bist_two_port_no_shared_read.patch | port B reads word o in steps 0 and 5 | read_disturb_two_port |
| sq_bist_two_port_same_data.patch | port B writes ~D in step 3 | write_b_read_a |

## Results

All logic figures come from the timed model in Icarus, not from transistors. The logic bench has no corner, and signoff files it under tt.

| Run | failures | unknown_outputs | run_cycles |
|---|---|---|---|
| This controller, `signoff sim signoff/squent.toml logic --out build/runs/logic` | 0 | 0 | 3202 |
| The controller of commit 107835a with this bench, on a copy of the tree, `signoff sim signoff/squent.toml logic --out build/runs/logic_old_controller` | 22 | 0 | 1282 |
| This controller with tests/faults/march_descending_ascending.patch, on a copy of the tree, `signoff sim signoff/squent.toml logic --out build/runs/logic_ascending` | 6 | 0 | 3202 |

The earlier controller ends the word coupling, read disturb and write-during-read cases with fail 0, at done after its 1282 cycles, so all three faults escape it. Its other 2 failures are the fault-free run's length, checked against 3202 in each of the two runs. It catches the six earlier faults as before.

With the planted ascending bug, the coupling fault with its victim below its aggressor ends its run with fail 0, which is 3 failures in each of the two runs. Every other case is caught as without the bug.

The flow of this controller, `signoff sim signoff/squent.toml flow -j 2 --out build/runs/flow` on two cores, gave the figures below (doc/notes/flow.md).

| Figure | Value |
|---|---|
| Setup slack, worse corner (slow) | 13.19 ns |
| Hold slack, worse corner (fast) | 0.121 ns |
| Route violations | 0 |
| Cells before fill | 706 |
| Flip-flops | 89 |

## Failures

- Icarus warned on every always_comb that selects part of a vector with a constant ("constant selects in always_* processes are not fully supported") and made the block sensitive to the whole vector. The row select and the decoded step are continuous assignments, and the bench runs with no warning.
- The first flow run of this controller stopped in detailed placement. doc/notes/flow.md gives the cause and the fix.
