# Sense amplifier

## Design

sq_sense is a latch-type sense amplifier whose latch nodes are its inputs. Each node carries the drains of two PMOS read pass devices of the column mux, one per column of the pair. The pass devices connect the selected bitline pair to the nodes while the cell discharges one line, and they turn off just before SAE rises. The latch then resolves on the charge it holds, so the bitlines never see the latch swing.

The latch is a cross-coupled NMOS pair over one NMOS tail on SAE, with a cross-coupled PMOS pair to restore the winning node. Each node has its own PMOS precharge, and an equalizer joins the two nodes. All three are on while sa_precharge_b is low, which the control holds while idle and in writes, and they are off from the start of a read until SAE falls. Each node drives one gate input of the DOUT latch and carries about 3 fF of wire. sa_t drives an sg13g2_inv_1, whose output drives B1 of the latch's sg13g2_a21oi_2, and sa_c drives A1 of that a21oi_2. Each node also drives the mirror of the other node's gates, so both see one inv_1 and one a21oi_2 A1 input with the same A2 (the notes Access chain of the port control, section "DOUT latch", and Offset from the DOUT latch).

| Port | Direction | Description |
|---|---|---|
| sa_t, sa_c | inout | Latch nodes, reached from the bitlines through the read pass devices |
| sae | in | Sense enable, high to resolve |
| sa_precharge_b | in | Precharge and equalize, active low |
| vdd, vss | supply | |

## Sizing

The offset sigma must stay within 8% of the worst bitline differential mean, which is about 110 mV at 0.9 V. We aimed at 6 mV or less at every corner. The NMOS pair sets most of the offset, so it gets the gate area. Every other device is kept small because each node adds to the bitline capacitance while the pass device is on.

| Device | W/L (um) | Fingers | Reason |
|---|---|---|---|
| xn_t, xn_c | 4.0/0.5 | 4 | 2 um2 gives 3.9 mV pair sigma from threshold mismatch. L = 0.5 um keeps the length spread at 0.4% of the current factor |
| xp_t, xp_c | 1.5/0.2 | 1 | Holds the winning node above the threshold of its DOUT gate while the loser falls |
| xtail | 0.7/0.13 | 1 | Sets resolve time against the dip of the winning node |
| xpre_t, xpre_c, xeq | 0.5/0.13 | 1 | Small drains on the nodes. A node returns to 90% of vdd 0.7 ns after the precharge turns on at ss_cold, with isolation still off |

Each node presented 18.9 fF at the sampling bias with the other node held, when each node drove one sg13g2_nand2_1 input. The amplifier contributes 11.7 fF and the load was 7.2 fF (3 fF of wire, the NAND input and two pass drains). The DOUT gate inputs of the new latch are twice as wide as the NAND input, and the access chain note puts the increase at about 2.5 fF a node. We have not measured the node again. The node adds to the 20 fF bitline during the read.

The pair decides close to threshold. The tail node idles near vdd - Vt, so when SAE rises the pair conducts first in weak and moderate inversion, whatever the tail width. The offset is therefore dominated by threshold mismatch, and the tail mostly trades resolve time against the dip of the winning node.

## Offset bench

benches/sense_offset.sp holds 32 separate copies of sq_sense, so each draws its own mismatch. Every copy has its real load: two pass devices per node (one on during sampling, one off), the DOUT gate input of the node and 3 fF per node. The DOUT gates are those of sq_ctrl with their mirror, without the inverter that holds DOUT. A2 of both a21oi_2 is held low, the state in which the latch without its mirror gave the larger offset, so the copy carries no latch state (Design problems found). Two bench bitlines of 20 fF per copy fall from vdd to vdd - 60 mV +/- dv/2 through 2 kohm from ideal sources. The pass devices then turn off, and SAE rises from an sg13g2_buf_2 with a 100 ps input edge. Eight copies share one SAE driver and one isolation driver, as the eight amplifiers of a port do. The bench drivers have their own supply source.

The .control block bisects one parameter per copy (dv1 to dv32) with alterparam and reset. It starts from a bracket of +/- 150 mV and runs 9 iterations (12 before the configuration ran the bench at every corner), which leave a step of 0.59 mV, with all copies updated in each transient run. The sign of v(sa_t) - v(sa_c) at 2.4 ns, 1.0 to 1.1 ns after SAE, gives the decision. The offset is the dv at which the decision flips. It is positive when sa_t needs the higher voltage. One line per copy (k and the offset in volts) goes to sense_offset_vos.txt. A last run puts 100 mV on every copy and measures the resolve time from SAE at half supply to the losing node at half supply, worst over the copies, together with the lowest point of the winning node.

| Figure | Meaning |
|---|---|
| vos_mean_mv | Mean offset of the 32 copies |
| vos_sigma_mv | Sample standard deviation of the offset |
| vos_outside | Copies whose offset lies beyond the 150 mV bracket, written at the bracket end |
| t_resolve_ps | Worst time from SAE to the losing node at half supply, 100 mV input |
| winner_min_pct | Lowest point of the winning node in that run, in percent of vdd |

A transient that stops before 2.4 ns, or makes no plot, suppresses the offset figures. A missed crossing suppresses the resolve figures.

## Results

The figures come from benches/sense_offset.sp on the schematic. Each run is one ngspice process on one core with 12 bisection runs and one resolve run. CPU time is from the process, with two runs sharing the machine.

| Corner | Seed | Mean (mV) | Sigma (mV) | Resolve (ps) | Winner min (% vdd) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1 | 0.27 | 4.82 | 120 | 57.8 | 63 |
| tt, 1.2 V, 27 C | 2 | -0.43 | 4.54 | 119 | 58.0 | 53 |
| ss_cold, 0.9 V, -40 C | 1 | 0.22 | 4.37 | 323 | 68.5 | 41 |
| ss_cold, 0.9 V, -40 C | 2 | -0.50 | 3.93 | 328 | 68.6 | 39 |
| ss_hot, 0.9 V, 125 C | 1 | 0.21 | 4.50 | 296 | 62.3 | 44 |
| ss_hot, 0.9 V, 125 C | 2 | -0.45 | 4.09 | 296 | 62.6 | 41 |
| ff_cold, 1.32 V, -40 C | 1 | 0.30 | 4.97 | 81 | 57.2 | 61 |
| ff_cold, 1.32 V, -40 C | 2 | -0.41 | 4.74 | 80 | 57.4 | 51 |
| ff_hot, 1.32 V, 125 C | 1 | 0.30 | 5.46 | 105 | 56.2 | 52 |
| ff_hot, 1.32 V, 125 C | 2 | -0.34 | 5.72 | 104 | 56.1 | 56 |

Every run had vos_outside = 0. ff_hot is the worst corner. Seeds 3 and 4 there gave 5.13 and 5.80 mV, so the 128 copies pool to 5.5 mV. That is 5% of 110 mV against the 8% budget, and under the 6 mV aim with little margin. The means stay within the sampling error of 0.8 mV. The slowest resolve is 0.33 ns at ss_cold.

Two checks were run on the bench:
- With mos_tt and no mismatch, every copy lies within 0.04 mV of zero (mean 0.03 mV).
- With xn_t drawn at 8 um in a private copy, the mean offset is +47.6 mV at tt without mismatch and +47.8 mV with mismatch (seed 1). With xn_c widened instead it is -47.6 mV, so the sign follows the widened device. Without mismatch the same fault gives 27.6 mV at ss_cold, 51.5 mV at ss_hot, 41.6 mV at ff_cold and 58.0 mV at ff_hot.

The fault moves the mean far less than the 0.1 to 0.2 V of a strong-inversion estimate, because the pair decides near threshold, where a 2:1 current ratio is worth only a few thermal voltages. A stronger tail (2 um) left it at 51.7 mV at tt. Against a 110 mV differential such a fault lowers the read z-score but may not push it below 5.0 at every corner.

### With the DOUT gates of the a21oi latch, before its mirror

With each node loaded by the new DOUT gate inputs (benches/sense_offset.sp of commit 9864b25, unchanged at 128d643), `signoff sim signoff/squent.toml offset --corner C --samples 2 -j 1 --out build/runs/offset_C` gave these figures on the schematic, samples one after the other, at ss_cold and ff_hot from commit 9864b25 and at tt from 128d643. The last column is the same deck without mismatch, run by hand in ngspice under the corner's models, where every copy gives the same offset, the systematic part.

| Corner | Sample | Mean (mV) | Sigma (mV) | Outside | Resolve (ps) | Winner min (% vdd) | Mean without mismatch (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | -2.72 | 4.77 | 0 | 128 | 60.1 | -3.04 |
| tt | 2 | -3.53 | 4.70 | 0 | 129 | 60.1 | -3.04 |
| ss_cold | 1 | -0.63 | 4.36 | 0 | 339 | 70.6 | -0.77 |
| ss_cold | 2 | -1.21 | 4.03 | 0 | 344 | 70.8 | -0.77 |
| ff_hot | 1 | -0.17 | 5.58 | 0 | 118 | 57.7 | -0.55 |
| ff_hot | 2 | -1.18 | 5.75 | 0 | 117 | 57.6 | -0.55 |

At ss_cold and ff_hot the three offset rows hold: sigma at most 5.75 mV against 8.8 mV, the mean within -1.21 and -0.17 mV, and no copy outside the bracket. At tt the mean of sample 2 is -3.53 mV, outside the row's 3 mV, and sense_offset_mean fails there. With the NAND2 load the same deck gave 0.03 mV without mismatch at tt. The resolve time grew by 16 ps at ss_cold and 13 ps at ff_hot, from the heavier nodes. The two runs took 79 and 86 CPU s and the tt run 105 CPU s, both samples together (user time of `signoff sim`).

The new load is not symmetric in its bias. While the amplifier samples, fall (the inverter's output) is low, so sa_t sees an inverter input whose NMOS conducts. sa_c sees A1 of the a21oi, whose NMOS sits in series with A2's, and whose state follows A2, which is the complement of DOUT. The bench holds A2 high, the state after a read of 0. With A2 low, the state after a read of 1, the same deck without mismatch gave -23.8 mV at tt, -6.6 mV at ss_cold and -37.3 mV at ff_hot (hand runs of a private copy with the one line changed). In that state the A1 NMOS has its drain at vdd and its source floating, and sa_c carries less charge than sa_t. The amplifier therefore has a systematic offset that follows the last value read, up to 37 mV, which no row sees as long as the benches hold A2 high. Keeping the inverter that holds DOUT as a further load on DOUT, without closing the latch, moved the tt figure only from -3.04 to -3.19 mV.

## Design problems found

- The first sizing (NMOS pair 2.0/0.5 um, PMOS pair 0.6/0.3 um, tail 2 um) gave 6.1 to 7.3 mV at tt. The pair had only 1 um2 of gate, and the winning node fell to 56% of vdd at tt. We doubled the pair area and widened the PMOS pair.
- A longer pair (L = 0.75 and 1.0 um at 4 um width) raised sigma at ff_hot to 6.2 and 7.4 mV against 5.7 mV for the same draws. The slower pair let the PMOS pair decide more of the offset, whose share grew from 2.8 to 4.5 mV. We kept L = 0.5 um.
- A 6 um pair lowered sigma at ff_hot by 13% but raised the node to 22.5 fF. With a fixed sensing window the bitline differential then falls by 8%, so the read z-score hardly changes. We kept 4 um.
- In the first offset bench the two NANDs formed the real cross-coupled DOUT latch. The operating point left it metastable, it resolved during sampling and kicked the nodes, and identical copies reported offsets of +/- 22 mV. The bench now holds the other NAND input high, which keeps the input load and removes the state. With the a21oi_2 latch of DOUT the bench keeps the same rule: it carries the latch's gates and their mirror and leaves out the inverter that holds DOUT.
- The a21oi_2 latch without its mirror loaded sa_t and sa_c alike in size but not in bias, so the amplifier's systematic offset followed the last value read: -3.0 mV at tt after a 0, -23.8 mV after a 1 and -37.3 mV at ff_hot after a 1 (Results above). The mirror of the other node's gates on each node removed it. With A2 low the mean is now -0.02 and 0.28 mV at tt and 0.33 and 0.51 mV at ff_hot, and with A2 high 0.27 and 0.41 mV at ff_hot (doc/notes/dout-latch-offset.md).

- With the latch pair at minimum size, some copies at ss_cold never brought their losing node down through half supply in the resolve run, so the measure t_fall found nothing. signoff voided those runs, and in the clean-clone CI run of commit bda7fb4 the fault counted as caught by three runs without a value rather than by a figure. The bench now lists t_sae, t_fall and winner_min as measures that may fail, the deck still suppresses the resolve figures itself, and in the run of commit e343b79 the fault was caught by offset sigmas of 30.9 to 41.3 mV in all ten runs.

## Open points

- The winning node dipped to 56 to 58% of vdd at tt and ff with the NAND2 load, and dips to 57.6 to 60.1% with the new gates. A dip of sa_c does nothing while B1 holds DOUT low. A dip of sa_t below its inverter's threshold turns B1's NMOS on against a rising DOUT and can show a short runt. We have not compared the dip with the inverter's threshold at each corner.
- The amplifier adds 11.7 fF to each bitline during the read. The replica bitline must carry the same load.
