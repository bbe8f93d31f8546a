# Controller flow

## Design

flow/run.sh takes rtl/sq_bist.sv through the stock OpenROAD flow on the kit's ihp-sg13g2 platform at 50 MHz, with the repair corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C). flow/slack.tcl then loads each corner alone on the routed database, extracts its parasitics, applies a 5% early and late derate and reports the worst setup and hold slack. flow/measure.py takes the worse corner of each and counts the detailed router's violations.

The die is 150.7 x 155.0 um with a core of 110.4 x 109.6 um, 20.16 um in from the left edge and 22.68 um up, so that the core sits on the 0.48 x 0.42 um track grid and on whole rows, and the power ring fits around it. The controller takes 396 cells before fill: 57 flip-flops, 220 logic cells, 91 repair buffers, 21 clock buffers and 7 dummy loads.

The kit has no Liberty at 0.9 V. Its slow corner is 1.08 V, so the controller's setup slack at the macro's lowest supply is not measured. The slack of about 14 ns in a 20 ns period leaves room for the slower gates at 0.9 V.

## Failures

- Yosys's own Verilog reader stopped at the first `return` inside a function of rtl/sq_bist.sv, which is legal SystemVerilog. The flow reads the RTL with slang (SYNTH_HDL_FRONTEND = slang), which reads it with no warning.
- With clock tree buffers every 100 um the root drove all sixteen leaves and broke the Liberty fanout limit of 8. CTS_BUF_DISTANCE = 50 and CTS_CLUSTER_SIZE = 8 build a tree with no fanout violation.
- The extraction rules have one typical corner. We scale resistance and capacitance by 11% up at the slow corner and down at the fast one. This is our own estimate of the wire spread, not the kit's.

## Results

A hand run of `signoff sim signoff/squent.toml flow` before the CI run gave a setup slack of 14.28 ns (slow corner, 15.32 ns at fast), a hold slack of 0.128 ns (fast corner, 0.307 ns at slow) and no route violation, in 1.5 minutes on 4 cores. KLayout's DRC of the flow (`make drc`), run once by hand and not in CI, found only the chip-level density rules, because metal fill is off.
