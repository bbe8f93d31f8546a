Design review
=============

The plan of Squent was reviewed before design work by reviewers who had only the specification and the plan. A second review of the plan followed. Each finding below is a failing case with its severity, the fix now in the design, and the test or run in this project that covers it. Figures quoted here name the run that made them. A finding whose cover is not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sense amplifier nodes were never precharged, so reading 0x00 after 0xFF left an input at 0 V whose step onto the bitline swamped the signal.
     - critical
     - sq_sense has its own PMOS precharge and equalizer, on while idle and in writes. The DOUT latch holds while both nodes are high. The replica bitline carries a dummy pass and amplifier node.
     - pattern bench, cycles 4 to 7 and 13 to 17 read complements back to back on both ports; zscore offset copies carry the real node load.
   * - R2
     - SAE could fire before the isolation was off, and the wordline stayed open into precharge.
     - critical
     - One chain from the replica trip: isolation lines high, SAE from the far end of the selected isolation line (first an sg13g2_and4_1 of both lines, now an a22oi and an inverter, see N1), busy reset. The wordline enable was busy AND delayed busy, and now waits on a dummy of the input registers. Bitline precharge waits for the replica wordline, a copy of the slowest row, to fall.
     - pattern dv_sae_mv and errors at every corner. The pattern bench also prints the order margins. In the schematic run of the whole configuration, the selected isolation line rose 781 ps (ss_cold) and 161 ps (ff_cold) before SAE, and the accessed row closed 520 ps (ss_cold) and 107 ps (ff_cold) before bitline precharge began. Table below.
   * - R3
     - A write swings a bitline beside the other port's floating read bitline.
     - major
     - The cell puts a supply line between the ports' pairs. sq_array_wires carries the coupling that remains (1 fF across the shield, 2 fF between same-port neighbours of mirrored columns) until the array is extracted.
     - pattern cycles 10 and 12: port A writes row 15 of a column while port B, 0.3 ns ahead, reads row 0 of that column with the complement, in both halves.
   * - R4
     - Same-row reads with one port leading by its replica time are not tracked.
     - major
     - N = 6 replica cells, chosen with the window's trip-to-SAE term, which dominates dV.
     - pattern cycles 6 and 7 (each port leading by 0.8 ns), dv_sae_mv; zscore takes cell current with both wordlines high and the window with only the reading port's replica wordline high.
   * - R5
     - Write drivers started on busy before data and half select had settled.
     - major
     - Write drivers and the write pass follow the wordline enable (sg13g2_and2_1 and sg13g2_and3_2 on wl_enable).
     - pattern cycles 1 and 2 write 0x00 and then 0xFF into row 0 back to back.
   * - R6
     - The planted replica fault could not fail a row, and the zscore copies could not hold the array.
     - critical
     - sq_repcol is its own subcircuit, used by sq_array and by the zscore copies. The circuit fault that moves the model is a sense amplifier latch NMOS at twice its partner's width.
     - faults check, entry sense_latch_nmos_doubled against spec:read_z. It is not caught: the fault moves the offset by 28 to 58 mV in the schematic, and z stays above 5.0. It stands in signoff/pending as a listed miss.
   * - R7
     - Measurements on reads with no DOUT edge would void the run.
     - major
     - Only changing bits are timed, each timed read follows a complement read, and a missing edge is an error with its time. The SNM is signed and the Monte Carlo reader rejects a file without exactly K records.
     - tests/test_pattern_post.py, tests/test_rsnm.py, tests/test_stats.py.
   * - R8
     - The wordline outlived write drive, and the write rule was checked at one corner.
     - major
     - The write pulse is the wordline enable, the replica time, and drive and pass both end with it.
     - pattern writes with the other port reading the same row (cycles 8 and 9) at ss_cold and ss_hot. The sf crossing with 5 sigma on access and pull-up is not run yet.
   * - R9
     - The layout and logic faults named checks that cannot fail.
     - major
     - The drawn array gets its own configuration squent_array of kind analog. The logic bench wraps the model with a coupling fault.
     - faults check: wordline_contact_missing fails the LVS of squent_array, and march_descending_ascending fails the row logic_bench, because the coupling fault of benches/logic/sq_memory_faults.sv (victim at address 12 below its aggressor at 20) escapes an all-ascending March C-.
   * - R10
     - CI came to about 270 core-minutes.
     - critical
     - 19 pattern cycles with KLU, 50 RSNM samples, 2 zscore seeds.
     - CPU time of each bench from the CI log, in the README.
   * - R11
     - Minimum access devices give a 14% read-current spread.
     - major
     - Access devices are 0.30 um wide.
     - zscore z at all five corners. sigma_dV reached 13% of the mean at ss_cold, above the 10% budget, and z = 6.86 there is under the design target of 7 but above the limit of 5.0.
   * - R12
     - Every line of the 4 ns access budget was short.
     - major
     - Target 6 ns with line items from the kit Liberty.
     - pattern t_clk_dout_ns at ss_cold and ss_hot.
   * - R13
     - A closed lobe with small spread would pass the sigma/mean row.
     - major
     - The rsnm_mean row holds the mean of the same samples at 0 mV or more.
     - rsnm and rsnm_mean rows, and the fault pulldown_at_access_width, which the rsnm row catches at ff_hot only (4.6 sigma against 5).

Event order in the pattern bench
--------------------------------

Smallest margin over all accesses of both ports, from the schematic run of the whole configuration (`signoff run signoff/squent.toml`, pattern bench). A negative value would mean the order is broken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Isolation high to SAE (ps)
     - Row closed to precharge (ps)
   * - tt
     - 239
     - 161
   * - ss_cold
     - 781
     - 520
   * - ss_hot
     - 645
     - 413
   * - ff_cold
     - 161
     - 107
   * - ff_hot
     - 180
     - 116

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A write after a read of the complement could pull an amplifier node low through the open read pass and change DOUT, although SAE is off.
     - major
     - The read pass of a half is on only when the port reads (sg13g2_and3_2 of half select, read mode and trip_b). In a write both halves stay isolated and the amplifier precharge stays on, so both latch inputs stay high.
     - pattern: after every write, DOUT is compared with the port's last read data (cycles 8 to 12 and 18 write data that differs from what DOUT holds).
   * - S2
     - The zscore bench measured tracked reads only, so an allowed skewed read could miss 5.0 while the row passed.
     - major
     - zscore took each cell's read current with both wordlines high and each port's window with only that port's replica wordline high, and reported the worse port. Since L1 the bench reads both ports at once, cells, replica and read column alike, the same-row case that the pattern's dv_sae measures. A replica cell shares its pull-down between the ports exactly as an array cell does, so in a skewed read both slow down for the same part of the window. The skewed reads are judged by the pattern (cycles 6, 7, 15 and 16) and the skew sweep.
     - zscore z at all five corners, worse port reported (CI run). The pattern's skewed same-row reads at every corner (CI run). The earlier form gave z = 6.86 at ss_cold on the schematic before L1.

Review of the first landing
---------------------------

The first landing, the schematic macro green at all five corners, was reviewed by reading its netlists, benches, notes and the pattern waveforms at ss_cold. Rows L1 to L8 below give each finding in our words, the change, and the run that covers it. "CI run" is `signoff run` on both configurations through `.ci/run` on a clean clone, with the array extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The z-score's window ran from the replica wordline to SAE and ignored the read-pass lag, so its mean dV was near 1 V where the amplifier saw 200 to 330 mV, and an offset was diluted about five times.
     - critical
     - The window ends where the selected isolation line rises. A transistor read column in the same deck, read by both ports through their own wordline, column mux and amplifier, gives each port's lag at each corner, and the post program takes it off every copy's window. The bench prints dv_mean_mv per port.
     - zscore at all five corners, two seeds each (CI run). Against the pattern's dv_sae_mv on the extracted array the mean dV lies within 0.86 to 1.06 at every corner, port and seed, the lowest being port B at ss_cold (133 mV against 155 mV). It was 0.82 there until the read column's current became its mean over the shared read (doc/notes/zscore-deck.md). The zscore bench also prints dv_ratio per port against its own read column, 0.89 to 1.03 at every corner. The table is in the README. It is not a goal of the configuration: a goal bounds a figure or a formula of figures of the whole run, and we found no way in it to pair one corner's zscore figure with the same corner's pattern figure, so the comparison is made in the README from the CI run's figures.
   * - L2
     - The planted amplifier fault (one latch NMOS at twice its partner's width) was not caught, and no planted circuit fault moved a figure of the model.
     - major
     - With the corrected window the doubled fault is caught: read_z falls to 4.03 and 4.49 at ss_cold and 4.70 at ss_hot, seed 1 and 2 (hand runs of the zscore bench on a patched copy). A second fault, the latch pair drawn at the kit's minimum size, raises the offset sigma about tenfold and gives z of 2.86 to 3.53 at the slow corners. Both faults ran through the deck at every corner and both seeds without stopping.
     - faults check, entries sense_latch_nmos_doubled and sense_latch_pair_minimum against spec:read_z. Both are caught in the CI run, where read_z fails at the slow corners. The minimum pair also moves the model: in a hand run of the model bench on a patched copy at ss_cold, the model's z falls from 8.79 to 2.38 and its yield of 256 bits to 0.106 (doc/notes/model.md).
   * - L3
     - Writability was never measured where it is weakest, at sf, 0.9 V, -40 C with the other port reading the same row and mismatch on the access and pull-up devices.
     - major
     - A one-column write bench (benches/write_column.sp) with the write path's kit gates, the other port holding the row open on floating bitlines and the slow corners' wordline pulse. It showed an overlap of only 1.17 times three flip times at sf, -40 C, and below 1 in 11 of 50 seeds. The write wordline now lasts two delay cells past the replica trip (doc/notes/write-overlap.md). The same bench found the wordline rise over its 150 ps budget, and the driver grew from 3 to 8 um (doc/notes/wordline-rise.md). With five sigma on the access and pull-up devices the overlap was still 0.66, and the pull-ups went from 0.13 to 0.20 um long (doc/notes/pull-up-length.md).
     - `make crossings` at sf and fs, 0.9 V, -40 and 125 C, 50 seeds each, and `python3 scripts/crossings.py five_sigma` at sf, -40 C, recorded in doc/notes/crossings.md. Every seed writes and no seed falls below a ratio of 1. At sf, -40 C the mean less five sigma of the ratio is 1.22, and the cell shifted by five sigma along the flip time's gradient writes with a ratio of 1.33 (1.08 at six sigma).
   * - L4
     - The skewed cross-port cycles overlapped nothing at tt and ff, so the coupling and same-row cases were exercised only at the slow corners.
     - major
     - The pattern has aligned versions of the two cycles where one port writes a column while the other reads its complement (cycles 11 and 14), and short-skew same-row reads of 0.25 ns (cycles 15 and 16), beside the 0.8 ns and 0.3 ns cycles.
     - pattern errors and dv_sae_mv at all five corners (CI run). The clock skew sweep (`make skew`, -1.5 to +1.5 ns by 0.1 ns) ran on the drawn array with the 0.20 um pull-ups at all five corners: no error at any skew, smallest same-row dV 143 mV at ss_cold and 225 to 247 mV at tt and ff. The writer's swing lands on the reader's floating bitline from -1.1 to +1.5 ns at ss_cold, -0.8 to +1.2 ns at ss_hot, -0.3 to +0.4 ns at tt and -0.2 to +0.3 ns at ff (doc/notes/crossings.md). With aligned clocks it lands there at every corner, but 34 to 263 ps before the reader's wordline opens.
   * - L5
     - The event-order margins gated nothing, and the control and predecode nets carried no wire load.
     - major
     - Wire loads from the drawn array's outline on the isolation lines, SAE, both precharge nets, the write enables and write pass lines (11.8 fF), and on the predecode lines and the replica select line (12.3 fF). Four rows of signoff/squent.toml hold isolation to SAE and row closed to precharge at 0 ps or more, the write overlap over three flip times at 1 or more at ss_cold and ss_hot, and SAE to release over three resolve times at 1 or more at ff_cold and ff_hot.
     - rows isolation_before_sae, row_closed_before_precharge, write_overlap and sae_release (CI run, array extracted). The resolve criterion is the falling node at half supply, where the DOUT latch switches (doc/notes/sae-release.md).
   * - L6
     - The standby figure was the whole macro's current, while the stretch row bounds the array's.
     - minor
     - The standby bench puts the array on its own supply and ground sources and prints the array's current as idd_ua and the macro's as macro_idd_ua.
     - standby bench at ff_hot (CI run). The README gives the periphery's share.
   * - L7
     - The zscore offset copies drove the amplifier inputs from ideal sources straight into the pass devices.
     - minor
     - Each offset copy sees 20 fF of bitline behind 2 kohm on each side, as in benches/sense_offset.sp.
     - zscore vos sigma against the offset bench at each corner (hand runs, doc/notes/zscore-deck.md).
   * - L8
     - Two thirds of the access at ss_cold ran before the wordline and after the trip, so dV tracked the gates more than the cells.
     - minor
     - The fixed enable delay is gone. The wordline enable waits on a dummy of the input registers, and SAE comes from the isolation lines through one gate and one inverter in place of the AND4 and buf_4 (doc/notes/access-chain.md). The trip-to-isolation path is unchanged, because it sets the window that makes dV.
     - pattern t_clk_dout_ns and dv_sae_mv at every corner, array extracted. See N1 below for the figures.

Review of the second landing
----------------------------

The drawn-array landing was reviewed by running `.ci/run` on a clean clone and reading the layout script, the netlists, the configurations and the pattern waveforms at ss_cold, ss_hot and ff_hot. No finding is a miss of the specification. N1 and N4 are built now. The redraw of the array built N2 and took up N3, whose cell did not get denser and stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The access at ss_cold (6.03 ns, extracted) holds about 0.7 ns from isolation to SAE through the AND4 of both isolation lines and buf_4, which is dead time once the amplifier is isolated. Two thirds of dV are made by gate delay after the trip, so dV follows the gates rather than the cells.
     - major
     - SAE stays causal from the far end of the selected isolation line, through an sg13g2_a22oi_1 and an sg13g2_inv_2 (W3 below). The wordline enable waits on a dummy register. DOUT is the output of an a21oi latch, so a falling bit passes the inverter of sa_t and one gate instead of both NANDs of an SR latch and a buffer. A faster predecoder (a static NOR2 decode and a NAND2 with the enable) and a wider row NOR2 reached 4.35 ns but opened the row before the write driver had pulled the bitline and cut the write overlap over three flip times from 4.2 to 1.34 at ss_cold, so it was left out (doc/notes/access-chain.md).
     - pattern t_clk_dout_ns, dv_sae_mv and isolation_before_sae at every corner (CI run). In the clean-clone `.ci/run` of commit e343b79, clock to DOUT is 4.89 ns at ss_cold (6.03 before) and 4.03 ns at ss_hot (4.98), dV at SAE 153 mV at ss_cold (155), and the largest dV over the smallest 1.73. The 4.5 ns aim is missed and stands in signoff/pending with its attempts. The event order of one read at ss_cold and ff_cold, read from the pattern waveforms of hand runs before the mirror on the DOUT latch, is in doc/notes/access-chain.md: at ss_cold the wordline enable rises 1.24 ns after the clock, the wordline 2.71 ns, the trip 3.08 ns, the isolation line passes VDD - abs(V_tp) at 3.71 ns, SAE passes V_tn at 4.21 ns and DOUT settles at 4.84 ns; at ff_cold the same events fall at 0.25, 0.54, 0.61, 0.76, 0.84 and 0.97 ns.
   * - N2
     - Each port's true and complement lines run side by side on Metal3 and couple 8.5 fF, so every read loses about a fifth of its split. The replica line has no such partner and does not track the loss.
     - major
     - The complement line of each pair runs on Metal4 over a Metal3 vss track, with vss beside every bitline on its own layer and above or below it on the other (doc/notes/array-track-plan.md). The extraction gives 0.65 fF within each port A pair and 0.81 fF within each port B pair, at most 0.41 fF between the ports and at most 0.81 fF between same-port lines of neighbouring columns. Each bitline now carries 27 to 36 fF to vss. Five replica cells are on, where six gave 185 mV at SAE at ss_cold on the redrawn array (doc/notes/replica-size.md).
     - pattern dv_sae_mv and zscore on the extracted array. In the clean-clone `.ci/run` of commit 1ffe9bf, dV at SAE at ss_cold is 203 mV (153 before) and read_z at ss_cold 8.19 (6.57). The largest dV over the smallest is 1.67, against the aim of 1.6 for the redraw, and stands in signoff/pending with its attempts.
   * - N3
     - The cell is 3.07 x 3.53 um, about 1.8 times the kit's own dual-port cell, set by five Metal3 tracks and the column shields.
     - minor
     - The cell is 2.81 x 3.865 um, 10.86 um2. Its access devices (0.48/0.13 um) and pull-downs (1.25/0.13 um) are sized for the read at ss, -40 C, 0.75 V and for the standby bound, and they set its height, while the track plan sets its width (doc/notes/cell-low-supply-sizing.md). The array fell from 3607 to 3388 um2, with the replica loads under it. A 9.65 um2 cell with 0.40/0.20 um access devices broke the standby stretch bound, and a 2.67 um wide cell broke the pair coupling.
     - sq_array.area_um2 and rsnm in the same CI run: 3388.4 um2, and RSNM at 10.8 sigma or more at every corner. The cell itself is no denser than before, which stands in signoff/pending.
   * - N4
     - CI took 40.7 minutes against the aim of 30, set by the faults phase, which reruns the zscore bench for the two amplifier faults.
     - major
     - A model bench whose transistor read is five cycles of the macro (benches/model_read.sp), not a second pattern. The zscore bench runs three decks at once, so the window copies no longer ride through the offset bisection, and a run costs about 0.8 core-minutes instead of 3.2. The two amplifier faults are caught on the amplifier's own offset bench (rows sense_offset_sigma and sense_offset_mean, about half a minute a run) instead of twenty zscore runs.
     - CI wall time and core-minutes in the README and doc/notes/ci-time.md. The clean-clone `.ci/run` of commit e343b79 took 28.4 minutes of wall time and 185.0 core-minutes, against 45.8 minutes and 254.3 core-minutes for commit a30bb2b.

Review of the third landing
---------------------------

The model, controller, flow and datasheet landing was reviewed by running `.ci/run` on a clean clone, reading the model, its bench, the controller, its bench and flow and the datasheet, and running the bench's read slice at ss_cold by hand. No finding is a miss of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's z lay 18 to 39% above read_z at every corner (8.79 against 6.40 at ss_cold), because its mean dV came from one nominal slice and its spreads from six copies.
     - major
     - The model bench runs the zscore bench's own decks (24 copies of each kind, the nominal read column, the mismatch models of the corner, seed 1) and its post program, and gives the model the mean slope and window and the spreads of that run. The slice still gives the delays of the access.
     - model z against read_z at every corner, side by side in the datasheet from one CI run. In the clean-clone `.ci/run` of commit e343b79 the model's z equals the zscore bench's sample 1 at every corner (6.57 at ss_cold, 8.79 at ss_hot, 12.79 at tt, 17.43 at ff_cold, 18.17 at ff_hot), and its access error is 0.26 to 0.57%.
   * - M2
     - The zscore read column was one mismatched draw, so its lag entered the mean: port A's mean dV at ss_cold was 141 mV with seed 1 and 162 mV with seed 2.
     - major
     - The read column is a nominal copy. scripts/zscore_deck.py copies the product netlists and the kit's gates statement by statement with mm_ok=0 on every MOS device, which turns the kit's mismatch draw off for that device alone (doc/notes/zscore-deck.md).
     - zscore mean dV of the two seeds at every corner and port. In the clean-clone `.ci/run` of commit e343b79 port A's two seeds agree within 0.7% at every corner and port B's within 2.0 to 4.7%, except at ss_cold, where they differ by 6.6% (159.4 and 149.5 mV). The read column is the same for both seeds, and the gap is the sampling of two sets of 24 copies, whose mean current differs by 4.2% there. It stands in signoff/pending.
   * - M3
     - The replica wordline runs beside its replica bitline, which is kicked 125 mV above VDD and 234 mV below ground at ss_cold.
     - major
     - The replica wordlines run on Metal4 over vss, 0.56 and 0.38 fF from their replica bitlines. That alone left 86 mV below ground at ff_cold, set by the replica cells' access devices and the precharge. The replica precharge is now wired as a read bitline's, five replica cells are on, and the replica wordline driver sq_rwldrv limits the wordline's fall so that the cells, still on, sink the kick (doc/notes/replica-excursion.md).
     - The pattern prints replica_above_mv and replica_below_mv, and the project row replica_excursion holds them to 50 mV at every corner. In the same CI run the largest rise above VDD is 40.9 mV (ff_cold) and the largest fall below ground 27.3 mV (ss_cold).
   * - M4
     - A pair twisted with itself keeps the same neighbour, so twisting does not cut the coupling within a pair (N2).
     - minor
     - Another layer for one line of each pair: the complement lines run on Metal4 (N2).
     - N2's extracted coupling, 0.65 and 0.81 fF within the pairs (doc/notes/array-track-plan.md).
   * - M5
     - The datasheet gives no setup or hold time, no minimum period and no pulse widths.
     - major
     - Not built. No bench finds setup and hold yet.
     - Not run. Listed in signoff/pending.
   * - M6
     - The self-test tested each port alone, so a read disturb of two ports reading one cell, or a write on one port corrupting the other port's read of the same row, escaped.
     - major
     - A two-port element after March C- for each background: every cell read by both ports in one cycle holding each value, and each port writing one half of a row while the other port reads the other half (doc/notes/self-test.md).
     - logic bench, cases of a two-port read disturb and of a write corrupting the other port's read, each caught with its port and address. The controller before the change lets both escape (hand run on a copy of the tree, doc/notes/self-test.md).
   * - M7
     - The model's yield printed 1.0000000000 at every corner.
     - minor
     - Belongs to the low-supply work, which prints 1 - yield and the model's read VMIN. Not built yet.
     - Not run. Listed in signoff/pending.
   * - M8
     - Solid backgrounds write both bits of a pair alike, so coupling within one word escaped.
     - major
     - The backgrounds 0x00, 0x55, 0x33 and 0x0F and their inverses, each under March C- on both ports, so every pair of bits of a word is written to opposite values in both orders.
     - logic bench, case of bit 3 rising setting bit 4 of the same word, caught with its port and address, and missed by the controller with solid backgrounds (tests/cases/sq_bist_solid_backgrounds.patch in tests/test_logic_bench.py).
   * - M9
     - The model bench's spread deck looked the corner's name up in a table and stopped at any other corner.
     - minor
     - The model bench and the zscore bench take process, supply and temperature from signoff's header and check them against SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP.
     - model bench at a corner of our own, ss, 0.85 V, -40 C, from a copy of the configuration that adds it (hand run, doc/notes/model.md): access error 0.21%, model z 5.67.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A write ground shared by a port's eight drivers is drained by the cells that have already flipped, so a weak eighth bit loses its boost.
     - critical
     - A write ground, hold device and boost capacitor for each bit. Belongs to the write assist, which is not built yet.
     - Not run. Listed in signoff/pending.
   * - W2
     - The assist's depth follows VDD, so at 1.32 V it passes -0.3 V.
     - major
     - The assist is allowed only up to 0.9 V. Belongs to the write assist, which is not built yet.
     - Not run. Listed in signoff/pending.
   * - W3
     - SAE fired from the trip in parallel with isolation would let the latch regenerate with the bitlines still on its nodes at ff, where the read pass turns off at about 75% of VDD and the tail conducts from about 25%.
     - major
     - SAE stays causal from the far end of the selected isolation line through one a22oi and one inverter. The pattern deck carries a diode-connected read-pass PMOS and tail NMOS on a constant current, so the post program knows VDD - abs(V_tp) and V_tn at the corner of the run, and isolation_to_sae_ps runs from the isolation line passing the first to SAE passing the second.
     - row isolation_before_sae at every corner (CI run). In the clean-clone `.ci/run` of commit e343b79 the isolation line passes VDD - abs(V_tp) before SAE passes V_tn by 454 ps at ss_cold, 330 ps at ss_hot, 108 ps at tt, 67 ps at ff_cold and 57 ps at ff_hot, where the thresholds are 81% and 21% of the supply at ff_hot.
   * - W4
     - Reads may set the low-supply floor before writes.
     - major
     - Read VMIN first, at ss and fs, -40 C, from 0.9 V down. Belongs to the cell redraw and the low-supply work, which are not built yet.
     - Not run. Listed in signoff/pending.
   * - W5
     - A kick timed by gates fires early at low supply.
     - minor
     - The kick is fired from a sensed fall. Belongs to the write assist, which is not built yet.
     - Not run. Listed in signoff/pending.
