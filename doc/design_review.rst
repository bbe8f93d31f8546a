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
     - One chain from the replica trip: isolation lines high, SAE from the far ends of both isolation lines (sg13g2_and4_1), busy reset. The wordline enable is busy AND delayed busy. Bitline precharge waits for the replica wordline, a copy of the slowest row, to fall.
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
     - Not built yet. Both stand in signoff/pending.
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
     - zscore takes each cell's read current with both wordlines high and each port's window with only that port's replica wordline high, and reports the worse port.
     - zscore z at all five corners. In the schematic run of the whole configuration the worse port gave z = 6.86 at ss_cold and 9.21 at ss_hot, seed 1. Port B was the worse port in both.
