# Read z-score deck

## Design

benches/zscore.sp is one fixed-seed Monte Carlo run that writes zscore_mc.txt for the zscore post program. It holds three independent sets of K = 24 copies, each a separate instance, so every copy draws its own mismatch.

| Set | Copies | What one copy holds | Figure per copy |
|---|---|---|---|
| Cell current | 24 | One sq_cell8t holding 0 on q, both wordlines and all four bitlines at vdd, each bitline on its own source | ia_a, ia_b from the true bitline sources |
| Sensing window | 24 | One sq_repcol with its replica wire loads and one replica path per port | t_a, t_b |
| Amplifier offset | 24 per port | One sq_sense with the load of the offset bench | vos_a, vos_b |

Both wordlines are high in the cell copies, so the two ports share the pull-down, which is the untracked same-row case. The operating point must leave every q below vdd/4, and the run stops with an error otherwise.

The replica path, zscore_window_path, copies sq_ctrl's replica cells line by line: the NAND3 on the wordline enable, the trip inverters, the AND3 and INV4 of the isolation line and the AND4 and BUF4 of SAE. The select and read inputs sit at vdd, and the unselected half's isolation line is tied high, where it stays through a read. The path also carries sq_port's replica wordline driver and replica bitline load, a precharge with both sides on the line, the dummy mux pair and the dummy amplifier. The isolation line drives the read pass devices of eight sq_colmux and SAE drives eight sq_sense tails. The wordline enable comes from a bench PWL with a 100 ps edge through an sg13g2_buf_2 on the bench supply. The window t runs from the replica wordline crossing vdd/2 rising to SAE crossing vdd/2 rising.

The amplifier copies take the offset bench's load on each node: the read pass device, the idle pass device of the other column, a DOUT NAND input with its other input high and 3 fF of wire. The bitline pair sits at vdd - 60 mV +/- dv/2, eight amplifiers share the drivers of sq_ctrl for isolation, SAE and amplifier precharge, and the sign of v(sa_t) - v(sa_c) after SAE gives the decision. vos is the dv at which the decision flips, positive when sa_t needs the higher voltage.

## Bitline capacitance

C_bl came from an AC of one loaded port A true bitline at 1 MHz, biased at vdd, tt, 1.2 V, 27 C, with the read pass on and the amplifier precharge off. It is 29.4 fF and moves by less than 1% between vdd and vdd - 0.1 V. The deck carries it as `.param cbl` and writes it as cbl_f.

| Part | fF |
|---|---|
| Wire and neighbour coupling (sq_array_wires) | 8.4 |
| 16 access drains | 4.1 |
| Precharge and equalizer | 1.1 |
| Read and write pass devices of both muxes on the amplifier | 4.2 |
| sq_sense node through the on read pass device | 11.6 |
| Total | 29.4 |

## Run

The deck runs two transients. Transient 1 reads port A's replica wordline and transient 2 port B's, from the same 24 replica columns, with the idle port held precharged. The cell currents are read at the operating point of transient 1. The operating point needs nodesets on the stack nodes of the replica path, because without them ngspice falls back to gmin stepping, which drops the cell nodesets and leaves cells near q = 0.55 V.

The offset takes seven bisection decisions from a bracket of +/- 100 mV, which leaves a bracket of 1.56 mV. Transient 1 takes four and transient 2 three. The first decision of each transient starts from the operating point with the nodes at the bitline voltages, as in the offset bench. For each further one the run pauses when every latch has split by 0.15 vdd, the bitline sources move with `alter`, and a new cycle is laid after the pause: precharge, settle through the read pass, isolate and sense. Precharge and settling take 150 ps and 500 ps at 1.2 V and stretch as (1.2/vdd)^4 below that. At each pause the deck checks that the offset SAE is high and that the split at the start of isolation moved by less than 1 mV plus 5% of dv over the last third of the settling time.

Every transient pauses through `stop when` as soon as its work is done, watched by observers built from two-input minimums. The largest step is 20 ps at 1.2 V and grows as (1.2/vdd)^2. A run fails with `zscore: error:` and exit status 1, and leaves no valid file, when a cell state is wrong, a replica wordline or SAE never crosses vdd/2, a transient runs to its end, an offset SAE stays low, the nodes were still moving, or an offset bound never left the bracket.

Besides the file the deck prints these figures.

| Figure | Meaning |
|---|---|
| copies | K |
| settle_worst | Largest settling change over its limit |
| cbl_ff | C_bl |
| ia_a_mean_ua, ia_a_sigma_ua, ia_b_mean_ua, ia_b_sigma_ua | Cell read current per port |
| t_a_mean_ps, t_a_sigma_ps, t_b_mean_ps, t_b_sigma_ps | Sensing window per port |
| vos_a_mean_mv, vos_a_sigma_mv, vos_b_mean_mv, vos_b_sigma_mv | Amplifier offset per port |

## Results

RESULTS_TABLE

## Checks

FAULT_TEXT

## CPU time

CPU_TEXT

## Problems found

PROBLEMS_TEXT
