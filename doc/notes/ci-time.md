# CI time

## Budget

CI aims at 30 minutes of wall time on 8 cores and must stay under 240 core-minutes. The pattern bench on the extracted array dominates, at five runs of 20 to 27 minutes each, followed by the zscore bench, which runs ten times for the read_z row and twenty more times for the two amplifier faults.

## Failure

The clean-clone `.ci/run` of commit dd07915 took 52 minutes of wall time. The wall times of its runs, taken from the run folders, add up to 291 minutes, of which the pattern holds 127, the two amplifier faults 86 and the zscore row 53. Outside runs shared the machine, so these are upper bounds on CPU time, but they put CI above its budget.

## Attempts

Each attempt ran the pattern bench with `signoff sim signoff/squent.toml pattern --corner C` on a copy of the tree, beside the unchanged deck at tt, with the 0.20 um pull-ups. The CPU minutes are the user time of `signoff sim`.

| Attempt | Change | Result |
|---|---|---|
| 1 | Largest step 1 ns instead of the default 0.2 ns | Stopped at 4.83 ns on timestep too small at a cell node, during the power-up ramp |
| 2 | Largest step 1 ns, with a breakpoint every 0.2 ns through the 10 ns supply ramp | tt 18.2 CPU minutes against 20.8 (12.6% less). ss_cold and ff_cold ran clean. Every pattern figure within 0.1% of the unchanged deck |
| 3 | Supply current window of two read cycles instead of four, which is one full period of the alternating reads | The transient shortens from 532 to 492 ns (7.5%) |

Attempts 2 and 3 are in the deck. With the unchanged deck the pattern spent 2038 of its 6686 steps at tt at the 0.2 ns limit, in the quiet part of each cycle. Its largest costs are now the active parts of the cycles and the extracted array.

## Result

The clean-clone `.ci/run` of commit a6def55 took 52.9 minutes of wall time and 226.5 core-minutes (224.9 user and 1.6 system), as `time` reports them for the run and everything it started. The core-minutes are under the bound of 240. Up to four outside runs shared the machine, so the wall time is not the run's own.

The clean-clone `.ci/run` of commit 4018a0c, whose circuits and benches equal those of a6def55, ran on the machine with no other work. It took 41.4 minutes of wall time and 209.5 core-minutes (207.9 user and 1.5 system), and ended with status 0. The rows took 991 s, set by the pattern runs of 15 to 16 minutes each, and the faults then took 1437 s, set by the two amplifier faults, which rerun twenty zscore runs of 3 to 7 minutes. signoff runs the faults after the rows, so the two add up, and the aim of 30 minutes is missed by about 11 minutes. The levers left are a shorter zscore run, where the 24 window copies are simulated through every offset decision, and a pattern split into two decks that run at once, which would shorten the wall time but not the core-minutes.

## Model, logic and flow benches

The clean-clone `.ci/run` of commit 0f26b65 adds the model bench at five corners, the logic bench and the flow, and the logic fault. It took 48.9 minutes of wall time and 267.6 core-minutes (265.4 user and 2.2 system) on the idle machine and ended with status 0 and SIGNOFF PASS on both configurations. The rows took 1455 s and the faults 1378 s.

- The model bench costs about 6.5 core-minutes a corner, 33 for the five, against the plan's line of 20. Its three decks run at once, so a corner takes 4 to 6 minutes of wall time.
- The flow takes about 6 core-minutes and the logic bench seconds.
- With the model's fifteen ngspice runs beside the patterns and zscore runs, each pattern run took 19 to 21 minutes instead of 15 to 16, and the rows phase grew from 991 s to 1455 s.

The clean-clone `.ci/run` of commit a30bb2b, whose bench scripts share two helpers and give the same figures, took 45.8 minutes and 254.3 core-minutes (252.2 user and 2.1 system), with the rows at 1344 s and the faults at 1319 s. The two runs differ by machine noise.

The core-minutes are now 14 to 28 over the plan's bound of 240, and the wall time 19 minutes over the aim of 30. The model bench is the part of this landing that costs most. The levers of the section above remain: a shorter zscore run, which would shorten both the read_z row and the two amplifier faults, and a shorter pattern.

## Room for the low-supply corners

The low-supply mode will add pattern runs at its floor corners, so CI must first come down to 30 minutes of wall time and 200 core-minutes on the 8-core machine, with every row and fault of the landing before it.

### Where the time went

The run folders of the clean-clone `.ci/run` of commit 0f26b65 give each run's wall time (README, CPU time). Up to eight simulations shared the machine, so each is an upper bound on the run's CPU time.

| Runs | Wall time of the runs (min) | Share |
|---|---|---|
| pattern, 5 corners | 102 | 39% |
| zscore row, 10 runs | 46 | 17% |
| zscore for the two amplifier faults, 20 runs | about 95 | 36% |
| model, 5 corners of three decks at once | 25 | 10% |
| array (squent_array), 5 corners | 13 | 5% |

The rows phase took 1455 s, set by the pattern runs. The faults phase took 1378 s, set by the twenty zscore runs of the two amplifier faults, which start only once the rows are done. With the two phases in series, the faults alone cost as much wall time as the rows.

Before changing anything we measured the pieces one at a time on this machine with the tree of commit 107835a:
- The pattern at tt took 13.3 core-minutes (`signoff sim signoff/squent.toml pattern --corner tt`, extraction included). Of its 4897 time points, 74% lie in the first 4 ns after a clock edge where the reads happen, 11% around the falling clock edge, 7% in the power-up and only 6% in the quiet part of the cycles, where the step is already 1 ns. A shorter pattern would have to drop cycles that the review asked for, so we left it.
- A zscore run took 3.2 core-minutes at ss_cold (385 s for both seeds).
- The amplifier's offset bench, benches/sense_offset.sp, took 35 s a run at ss_cold.
- The project's own tests took 1 minute.

### Attempts

| Attempt | Change | Result |
|---|---|---|
| 4 | The two amplifier faults fail project rows on the amplifier's offset bench (sense_offset_sigma at most 8.8 mV, sense_offset_mean within 3 mV of zero, 32 copies, two seeds at every corner) instead of read_z | The doubled latch NMOS gave a mean of 27.1 to 27.7 mV at ss_cold and the latch pair at minimum size a sigma of 34.7 to 35.7 mV at tt, on patched copies, each in about a minute for two seeds. Twenty zscore runs of the faults phase become ten offset runs a fault |
| 5 | The zscore bench as a command bench of three decks at once: the cell and window copies, the nominal read column, and the offset bisection with seven steps | 0.72 to 0.91 core-minutes a run instead of 3.2 (doc/notes/zscore-deck.md) |
| 6 | The model bench runs the zscore decks in place of its six-copy spread deck, and its two macro decks start their first cycle at 40 ns instead of 70 ns | 5.2 to 6.6 core-minutes a corner with 24 copies, against 6.5 with six |

The offset bench also lost a `.temp 27` line, which had held it at 27 C at every corner.

### Result

The clean-clone `.ci/run` of commit bda7fb4, with every change above, took 31.3 minutes of wall time and 204.9 core-minutes. It failed on the zscore bench's operating point at ss_hot (doc/notes/zscore-deck.md) and on the standby deck's seeds of a DOUT node that the new latch no longer has.

| Attempt | Change | Result |
|---|---|---|
| 7 | The offset bench bisects in nine steps instead of twelve, a step of 0.59 mV | A quarter less for the offset row and its two faults |

The clean-clone `.ci/run` of commit e343b79, with attempt 7 and both repairs, ran on the idle machine and ended with status 0 and SIGNOFF PASS on both configurations. It took 28.4 minutes of wall time and 185.0 core-minutes (183.2 user and 1.8 system). signoff's rows took 1244 s and its faults 324 s. Both bounds hold, with about 1.6 minutes and 15 core-minutes to spare, which is not yet room for the low-supply corners' pattern runs. The pattern, at 13 to 16 core-minutes a corner, is now most of what is left.

## Redrawn array

The redraw adds no bench. The clean-clone `.ci/run` of commit 1ffe9bf ran on the idle machine and ended with status 0 and SIGNOFF PASS on both configurations. It took 25.6 minutes of wall time and 166.5 core-minutes (165.0 user and 1.4 system). The rows took 1174 s and the faults 272 s, against 1244 and 324 s for commit e343b79. The pattern runs cost about the same on the redrawn array, whose pairs no longer couple but whose lines carry more capacitance to vss.
