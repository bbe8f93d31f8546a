# Squent 32x8 true dual-port SRAM, IHP SG13G2

## Overview

Squent is a 32-word by 8-bit true dual-port SRAM macro on IHP SG13G2. Both ports read and write independently at 50 MHz from 0.9 to 1.32 V and from -40 to 125 C, on one supply. The array holds 16 rows of 16 8T dual-port cells with a 2:1 column mux on each port. Each port times its own read with a replica bitline, and the replica cells are dual-port cells whose two access pairs share one pull-down, exactly as an array cell's do. There is no trim, so every offset and margin below is untrimmed.

The macro comes with a timed real-number SystemVerilog model (model/sq_dpram32x8.sv) and a self-test controller (rtl/sq_bist.sv) that runs March C- through each port in turn with four data backgrounds, followed by an element that uses both ports at once.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | One supply for array and periphery, 0.9 to 1.32 V |
| A_CLK, B_CLK | in | Port clocks, rising edge, independent |
| A_EN, B_EN | in | Access this cycle |
| A_WE, B_WE | in | 1 write, 0 read |
| A_ADDR[4:0], B_ADDR[4:0] | in | Row in [4:1], mux half in [0] |
| A_DIN[7:0], B_DIN[7:0] | in | Write data |
| A_DOUT[7:0], B_DOUT[7:0] | out | Read data, held until the next read of that port |

Bit b of a word lives in column 2b + ADDR[0]. Inputs are captured at the rising clock edge. Each DOUT bit is driven by the latch gate itself, an sg13g2_a21oi_2, with no output buffer. Every bench loads it with one sg13g2_buf_1 input and 5 fF, and a larger load should be buffered next to the macro, since it adds to the access and sits on the latch's own node.

## Operation

A rising clock with EN high sets the port's busy flop, which turns off the bitline, replica and amplifier precharge. The wordline enable follows once a dummy of the input registers has loaded, so it waits for the registers at every corner. In a read the selected row and the replica wordline open together. When the replica bitline trips, the read pass devices turn off, which isolates the sense amplifier, and SAE fires from the far end of the selected isolation line through one gate and one inverter. The amplifier sets the DOUT latch, and the wordline closes and precharge begins. A write drives the bitlines of the selected half for the whole wordline pulse, which is held two delay cells past the replica trip.

```
            ____________          ____________          ____________
CLK   _____|            |________|            |________|            |____
           :<-- 20 ns at 50 MHz ->:
EN    ==X==========X======       ==X======================X======
WE    ==X  read    X======       ==X  write               X======
ADDR  ==X  addr R  X======       ==X  addr W              X======
DIN   ========================   ==X  data                X======
                :                         :
WL    ________/"""""""\_______   ________/""""""""""""\__________
                      :  (trip)                    (trip + two delay cells)
SAE   _______________/"""\____   ________________________________
DOUT  =====old=======X==== new data, held until the next read ======
           :<- tACC ->:
```

tACC is the clock-to-DOUT access of the table below, at most 8 ns at 0.9 V. Inputs must be stable around the rising edge. The benches change them half a period ahead of it. A write does not change DOUT. DOUT is unknown from power-up to the first read of that port.

### Special cases

- A read of one address on one port during a write of it on the other port returns undefined data, and two writes of one address in overlapping cycles store undefined data. The model returns X in both cases.
- Both ports may read one row at the same time. Each cell then carries both ports' read current through its shared pull-down, and so does each replica cell, so both ports' windows lengthen together. When one port leads by about its replica time, the tracking is partial, and the pattern bench reads that case at every corner.
- Reads of different rows at the same time lengthen both windows through the shared replica cells, which costs access time and never dV.

## Electrical characteristics

"Extracted" figures come from the clean-clone `.ci/run` of commit 1ffe9bf (`signoff run` on both configurations), where sq_array is simulated from the extraction of its drawn layout (capacitance only) and the periphery from its schematics with estimated wire loads. "Before the redraw" is the ss_cold figure of the clean-clone `.ci/run` of commit e343b79, with the first drawing of the array and its 0.30/0.13 um access devices. Its replica rows come from the read slice at ss_cold of the review of the third landing. Model figures come from the model bench of the extracted run. signoff's own table marks every transistor row "met on the schematic", since the periphery has no layout. The limits are the specification's, except the amplifier offset and replica rows, which are the project's own, and the limit column says where a row binds.

| Figure | Limit | Before the redraw, ss_cold | Extracted tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Pattern errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Read bits compared | at least 128 | 232 | 232 | 232 | 232 | 232 | 232 |
| Clock to DOUT (ns) | at most 8 at 0.9 V | 4.89 | 1.50 | 4.80 | 3.95 | 0.99 | 1.10 |
| dV at SAE, same-row reads (mV) | at least 90 | 153 | 301 | 203 | 206 | 339 | 281 |
| Idle wordline peak (mV) | at most 50 | 0.0003 | 0.002 | 0.0001 | 0.023 | 0.002 | 0.52 |
| Supply current, both ports reading (uA) | at most 350 at tt | 189 | 300 | 212 | 217 | 341 | 378 |
| Read z-score, worse port and seed | at least 5.0 | 6.57 | 16.50 | 8.19 | 10.98 | 21.13 | 22.05 |
| RSNM mean / sigma, 50 samples | at least 5 | 29.0 | 28.9 | 33.4 | 26.3 | 27.6 | 10.8 |
| RSNM mean (mV) | at least 0 | 204 | 177 | 198 | 149 | 174 | 70 |
| Isolation past VDD - abs(V_tp) to SAE past V_tn (ps) | at least 0 | 454 | 106 | 445 | 323 | 65 | 56 |
| Row closed to precharge (ps) | at least 0 | 590 | 823 | 2197 | 2099 | 539 | 721 |
| Write overlap over three flip times | at least 1 at ss | 4.21 | 3.15 | 2.83 | 2.98 | 3.10 | 3.29 |
| SAE to release over three resolve times | at least 1 at ff | 2.96 | 5.51 | 5.52 | 5.29 | 5.31 | 4.96 |
| Replica bitline above VDD (mV) | at most 50 (own row) | 125 | 36.4 | 30.2 | 27.6 | 40.9 | 36.2 |
| Replica bitline below ground (mV) | at most 50 (own row) | 234 | 13.4 | 27.3 | 12.1 | 13.2 | 4.9 |
| Amplifier offset sigma, 32 copies, worse seed (mV) | at most 8.8 (own row) | 4.14 | 4.33 | 4.14 | 4.13 | 4.38 | 4.63 |
| Amplifier mean offset, worse seed (mV) | within 3 of 0 (own row) | -0.29 | 0.24 | -0.29 | 0.22 | 0.33 | 0.57 |
| Standby current of the array (uA), stretch | at most 5 at ff_hot | 3.34 at ff_hot |  |  |  |  | 4.79 |
| Model access against the transistors (%) | at most 10 | 0.57 | 0.33 | 0.07 | 0.04 | 0.22 | 0.27 |
| Model read z-score, stretch record |  | 6.57 | 16.50 | 8.19 | 10.98 | 21.13 | 22.05 |

The clock to DOUT binds at ss_cold and ss_hot, the supply current at tt, the write overlap at the slow corners and the release at the fast ones. The other corners are printed for reference. The largest dV over the smallest is 339/203 = 1.67 in the extracted run, against the stretch bound of 2.0. In the standby bench of the extracted run the array alone draws 4.79 uA at ff_hot when idle, and the whole macro 15.6 uA. The replica rows give the largest rise of either replica bitline above VDD and its largest fall below ground. The RSNM rows simulate one cell from its schematic.

The model's read z-score is the zscore bench's own z of seed 1, since the model takes r, t and the offset from the same decks. The two stand side by side below, with the model's failure probability per bit and its yield deficit of 256 bits, 1 - (1 - P_FAIL)^256, which is about 256 P_FAIL.

| Corner | read_z, worse seed | Model z | Model P_FAIL per bit | Model 1 - yield of 256 bits |
|---|---|---|---|---|
| tt | 16.50 | 16.50 | 1.8e-61 | 4.5e-59 |
| ss_cold | 8.19 | 8.19 | 1.3e-16 | 3.2e-14 |
| ss_hot | 10.98 | 10.98 | 2.5e-28 | 6.3e-26 |
| ff_cold | 21.13 | 21.13 | 2.0e-99 | 5.0e-97 |
| ff_hot | 22.05 | 22.05 | 4.9e-108 | 1.3e-105 |

The model's access comes from the model bench's five-cycle read, whose worst read at ss_cold takes 4.80 ns on the transistors. The pattern's 4.80 ns is the worst of its 21 cycles, skewed same-row reads among them.

![Access and dV at SAE over the corners](access_dv.png)

![Read z-score and the model's P_FAIL over the corners](z_yield.png)

![Butterfly of the read SNM at tt, both wordlines high](butterfly.png)

The plots are drawn by `python3 doc/plots.py VALUES CURVES doc --run "the clean-clone CI run of commit 1ffe9bf"` from build/signoff/squent/spec/values.csv of that run and the rsnm curves of its tt sample 1.

## Layout of the array

| Item | Value |
|---|---|
| Cell pitch | 2.81 x 3.865 um, 10.86 um2 |
| Array with replica column, ties and replica loads | 51.3 x 66.1 um, 3388 um2 |
| Cell devices | access 0.48/0.13 um, pull-down 1.25/0.13 um, pull-up 0.15/0.20 um |
| Bitlines | true lines on Metal3, complement lines on Metal4, vss beside, above and below each |
| Coupling within a pair, extracted | 0.65 fF (port A), 0.81 fF (port B) |
| Replica bitline to its replica wordline, extracted | 0.56 fF (port A), 0.38 fF (port B) |
| DRC (kit deck), LVS, extraction | clean, match, capacitance only (squent_array, SIGNOFF PASS in the CI run) |
| array_read errors | 0 at every corner in the CI run |

The couplings come from `signoff extract signoff/squent_array.toml sq_array` (doc/notes/array-track-plan.md).

![Drawn array](sq_array.png)

The periphery is not drawn.

## Read below 0.9 V

The cell is sized so that the read holds a z-score of 5.0 at ss, -40 C, 0.75 V, where the spread of the cell current sets it. These are hand runs of the zscore bench outside CI, `signoff sim signoff/squent.toml zscore --corner ss_cold --at vdd=V`, on commit 0ffbaab, with schematic cells and the extracted loads of the array. They are not part of the sign-off, and the write below 0.9 V is not run.

| Supply at ss, -40 C | read_z, seeds 1 and 2 |
|---|---|
| 0.9 V | 8.19, 9.59 |
| 0.75 V | 5.06, 5.95 |
| 0.70 V | 4.15, 4.84 |

## What changed from the single-port, fixed-supply scheme

The reference paper (Dynamic Read VMIN and Yield Estimation for Nanoscale SRAMs, sections III and IV.A) times a single-port read with a replica bitline of N tied-on cells, whose mean delay scales as 1/N and whose spread as 1/sqrt(N), and takes dV as the product of the bitline discharge rate and the sensing window. We keep that product form, dV = r t, and its moments for the z-score, P_FAIL and yield. Three things differ in Squent.

- Two ports share one pull-down. In an 8T dual-port cell both ports' access devices discharge through the same pull-down, so a row read on both ports gives each port less current than a read on one. The replica cells are built the same way, with both ports' replica bitlines on one pull-down, so a same-row read on both ports slows the replica as much as the read cells. The zscore bench reads both ports at once for its cell current, window and read column, and the pattern reads one row on both ports aligned and skewed by 0.25 and 0.8 ns.
- Leakage at 125 C. The paper subtracts the leakage of the N-1 unselected cells from the read current. In Squent the 10 off cells of the replica column hold the value that leaks onto the replica bitline, so at 125 C the replica speeds up as the 15 unselected cells slow a read bitline, and the window shrinks where the read current loses most to leakage. The array's standby current at ff_hot is a stretch row.
- Tracking from 0.9 V cold to 1.32 V hot. The paper studies one supply at a time toward VMIN. Squent has one design for the whole range, so the window and dV at SAE must hold at 0.9 V, -40 C, where the cells are slowest against the gates, and at 1.32 V, 125 C, where they are fastest. The stretch row bounds the largest dV over the smallest at 2.0.

## Model

The model forms each read from the corner's clock-to-wordline delay, the window, the isolation-to-SAE delay and the SAE-to-DOUT delay of a rising or a falling bit, and forms dV = r t at the amplifier. The window and the slope r take their shared values when the other port reads at the same time, and r its same-row value when both ports read one row. The model bench takes these delays from a slice of the read path at each corner, and compares the access with a five-cycle read of the whole macro on the extracted array (doc/notes/model.md).

For the read margin the model takes r, t and the amplifier offset by the zscore bench's own definition: it runs the zscore bench's decks with the corner's mismatch models and 24 copies of each kind, with the lag and C_bl from a nominal read column, and the means and spreads go into the specification's product-of-Gaussians form. The model's z is therefore the zscore bench's z of the same seed. The bench takes process, supply and temperature from signoff's header, so it runs at any corner that a configuration gives it.

## Self-test controller

rtl/sq_bist.sv tests the macro through both ports from one clock. For each of the data backgrounds 0x00, 0x55, 0x33 and 0x0F it runs March C- {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)} over all 32 words on port A and then on port B, where 0 is the background and 1 its complement, and then a two-port element of ten steps on each row. The backgrounds write every pair of bits of a word to opposite values in both orders. The two-port element reads every cell on both ports in one cycle holding each value, and has each port write one half of a row while the other port reads the other half. It never reads and writes one address on the two ports in one cycle. Each port's reads are compared two clock edges after they are issued, and the first miscompare ends the run (doc/notes/self-test.md).

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | Clock of both macro ports, asynchronous active-low reset |
| start | in | A rising edge starts a run while idle or finished |
| done | out | High once the run has ended, until the next start |
| fail, fail_port, fail_address[4:0], fail_data[7:0] | out | First miscompare: port (0 for A), address and the word read |
| a_en, a_we, a_addr, a_din, b_en, b_we, b_addr, b_din | out | To the macro's inputs |
| a_dout, b_dout | in | From the macro's outputs |

A run takes 3202 clock cycles, 64.0 us at 50 MHz. The self-checking bench (benches/logic/) runs it around the model with a fault-free array and with nine faults in a wrapper around the model, each of which must be caught with its port and address: a stuck-at 0 and 1, a bit that cannot rise and one that cannot fall, a coupling fault whose victim lies below its aggressor, a fault seen only through port B's read path, bit 3 rising setting bit 4 of the same word, a cell flipped by both ports reading it in one cycle, and a write on one port corrupting the other port's read of the same row. The controller with solid backgrounds and no two-port element misses the last three.

| Figure | Limit | Result (clean-clone CI run of commit 1ffe9bf) |
|---|---|---|
| Logic bench failures | 0 | 0 |
| Unknown controller outputs after reset | 0 | 0 |
| Clock cycles of a whole run | | 3202 |
| Setup slack, worse of slow and fast, 5% derate (ns) | at least 0 | 13.19 |
| Hold slack, worse of slow and fast, 5% derate (ns) | at least 0 | 0.121 |
| Detailed-route violations | 0 | 0 |
| Cells before fill (hand run of the flow, doc/notes/flow.md) | | 706, 89 of them flip-flops |

The planted fault that runs the two descending elements ascending lets the coupling fault escape, and the logic bench fails with it. The flow runs on the kit's stock ihp-sg13g2 platform at 50 MHz, with a core of 150.2 x 151.2 um. Its slow Liberty is at 1.08 V, since the kit has none at 0.9 V (doc/notes/flow.md).

## Not run and open

These were not run or stay open. signoff/pending lists each.

- The periphery is not drawn, so every transistor figure has a schematic periphery with estimated wire loads.
- The model compares its access with the transistors on one five-cycle read at each corner, with aligned clocks. Skewed clocks and same-row reads are judged by the pattern bench, not by the model.
- The controller's flow times the routed controller at the kit's 1.08 V slow corner, not at 0.9 V.
- Clock to DOUT at ss_cold is 4.80 ns, short of the 4.5 ns that the access-chain work aimed at. A faster predecoder reached 4.35 ns but opened the row before the write driver had pulled the bitline, and cut the write overlap over three flip times from 4.2 to 1.34 at ss_cold, so it was left out (doc/notes/access-chain.md).
- No setup or hold time, minimum clock period or pulse width is given. The benches change the inputs half a period ahead of the rising edge and run at 50 MHz with a 50% duty cycle.
- The largest dV at SAE over the smallest is 1.67 across the corners, against the aim of 1.6 for the redraw of the array. Shorter access devices reached 1.59 but raised the array's standby current past its 5 uA stretch bound (doc/notes/cell-low-supply-sizing.md).
- The cell is 10.86 um2, no denser than before the redraw, since the devices for the read at 0.75 V and the standby bound set its height. The array is 6% smaller.
- Write assist to take VMIN below 0.9 V is not built, and nothing below 0.9 V is part of the sign-off. The cell is sized for the read at 0.75 V, recorded outside CI below.
