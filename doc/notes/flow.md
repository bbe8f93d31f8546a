# Controller flow

## Design

flow/run.sh takes rtl/sq_bist.sv through the stock OpenROAD flow on the kit's ihp-sg13g2 platform at 50 MHz, with the repair corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C). flow/slack.tcl then loads each corner alone on the routed database, extracts its parasitics, applies a 5% early and late derate and reports the worst setup and hold slack. flow/measure.py takes the worse corner of each and counts the detailed router's violations.

The die is 190.6 x 196.6 um with a core of 150.2 x 151.2 um, 20.16 um in from the left edge and 22.68 um up, so that the core sits on the 0.48 x 0.42 um track grid and on whole rows, and the power ring fits around it. The self-test controller (doc/notes/self-test.md) takes 706 cells before fill: 89 flip-flops, 464 logic cells, 123 repair buffers, 23 clock buffers and 7 dummy loads, 10892 um2 or 48% of the core.

The kit has no Liberty at 0.9 V. Its slow corner is 1.08 V, so the controller's setup slack at the macro's lowest supply is not measured. The slack of about 13 ns in a 20 ns period leaves room for the slower gates at 0.9 V.

## Failures

- Yosys's own Verilog reader stopped at the first `return` inside a function of rtl/sq_bist.sv, which is legal SystemVerilog. The flow reads the RTL with slang (SYNTH_HDL_FRONTEND = slang), which reads it with no warning.
- With clock tree buffers every 100 um the root drove all sixteen leaves and broke the Liberty fanout limit of 8. CTS_BUF_DISTANCE = 50 and CTS_CLUSTER_SIZE = 8 build a tree with no fanout violation.
- The first run of the controller with four backgrounds and the two-port element stopped in the detailed placement inside clock tree synthesis (DPL-0036, one flip-flop left unplaced). The synthesised logic had grown from 5271 to 10287 um2 and filled 85% of the old core of 110.4 x 109.6 um. The controller now keeps a background index and a complement bit for each read in flight instead of its expected word, which took it from 113 to 89 flip-flops and 9701 um2, and the core grew to 150.2 x 151.2 um. Synthesis figures are from the flow's own synthesis step, run alone on each version.
- The extraction rules have one typical corner. We scale resistance and capacitance by 11% up at the slow corner and down at the fast one. This is our own estimate of the wire spread, not the kit's.

## Results

A hand run of `signoff sim signoff/squent.toml flow -j 2 --out build/runs/flow`, held to two cores so that the flow script ran on two, gave these figures for the self-test controller.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack (ns) | 13.19 | 14.89 |
| Hold slack (ns) | 0.296 | 0.121 |

The detailed router left no violation, and the run took 2.2 minutes. The March C- controller before it gave a setup slack of 14.28 ns (slow), a hold slack of 0.128 ns (fast) and no route violation, in 1.5 minutes on 4 cores. KLayout's DRC of the March C- controller's flow (`make drc`), run once by hand and not in CI, found only the chip-level density rules, because metal fill is off. We have not run it on the self-test controller.
