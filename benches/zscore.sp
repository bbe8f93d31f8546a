Squent read z-score Monte Carlo of cell current, sensing window and sense amplifier offset
.lib cornerMOSlv.lib mos_tt_mismatch
.include sg13g2_stdcell.spice
.include ../circuit/sq_cell8t.sp
.include ../circuit/sq_cellrep.sp
.include ../circuit/sq_repcol.sp
.include ../circuit/sq_wldrv.sp
.include ../circuit/sq_precharge.sp
.include ../circuit/sq_colmux.sp
.include ../circuit/sq_sense.sp
.param vdd=1.2
.option method=gear reltol=1e-3 klu noinit
.csparam vdd_cs={vdd}

* READ BITLINE CAPACITANCE
* From an AC of one loaded port A true bitline at 1 MHz, biased at vdd, tt,
* 1.2 V, 27 C: 8.4 fF of wire and neighbour coupling, 4.1 fF of 16 access
* drains, 1.1 fF of precharge and equalizer, 4.2 fF of read and write pass
* devices of both muxes on the amplifier, and 11.6 fF of the sq_sense node
* through the on read pass device. It moves by less than 1% from vdd to
* vdd - 0.1 V.
.param cbl=29.4f
.csparam cbl_cs={cbl}

* SENSING WINDOW PATH
* Mirrors sq_ctrl's replica path cell for cell, with the select and read
* inputs at vdd and the unselected half's isolation line (read_b1) at vdd,
* where it stays through a read. The replica wordline driver and the
* replica bitline load are those of sq_port.
.subckt zscore_window_path enable precharge_off rwl rbl sae vdd vdd_bench vss

* BENCH DRIVERS
xenable_buf wl_enable enable vdd_bench vss sg13g2_buf_2
xprecharge_buf precharge_b precharge_off vdd_bench vss sg13g2_buf_2

* REPLICA WORDLINE
xrep_nand replica_select_b wl_enable vdd vdd vdd vss sg13g2_nand3_1
xrow_replica replica_select_b vss rwl vdd vss sq_wldrv

* REPLICA BITLINE LOAD
xprecharge_replica rbl rbl precharge_b vdd sq_precharge
xmux_replica rbl vdd replica_sa vdd vss vdd vdd vss vdd vss sq_colmux
xmux_replica_off vdd vdd replica_sa vdd vdd vdd vdd vss vdd vss sq_colmux
xsense_replica replica_sa vdd vss vdd vdd vss sq_sense

* REPLICA TRIP
xtrip     trip rbl vdd vss sg13g2_inv_1
xtrip_b   trip_b trip vdd vss sg13g2_inv_1

* ISOLATION
xrd0      read_on0 vdd vdd trip_b vdd vss sg13g2_and3_2
xrd0_drv  read_b0 read_on0 vdd vss sg13g2_inv_4

* SENSE ENABLE
xsae_and  sae_early trip vdd read_b0 vdd vdd vss sg13g2_and4_1
xsae_drv  sae sae_early vdd vss sg13g2_buf_4

* READ PASS LOAD ON THE ISOLATION LINE
xmux0 vdd vdd sa_t0 sa_c0 read_b0 vdd vdd vss vdd vss sq_colmux
xmux1 vdd vdd sa_t1 sa_c1 read_b0 vdd vdd vss vdd vss sq_colmux
xmux2 vdd vdd sa_t2 sa_c2 read_b0 vdd vdd vss vdd vss sq_colmux
xmux3 vdd vdd sa_t3 sa_c3 read_b0 vdd vdd vss vdd vss sq_colmux
xmux4 vdd vdd sa_t4 sa_c4 read_b0 vdd vdd vss vdd vss sq_colmux
xmux5 vdd vdd sa_t5 sa_c5 read_b0 vdd vdd vss vdd vss sq_colmux
xmux6 vdd vdd sa_t6 sa_c6 read_b0 vdd vdd vss vdd vss sq_colmux
xmux7 vdd vdd sa_t7 sa_c7 read_b0 vdd vdd vss vdd vss sq_colmux

* AMPLIFIER LOAD ON SAE
xsense0 sa_t0 sa_c0 sae vdd vdd vss sq_sense
xsense1 sa_t1 sa_c1 sae vdd vdd vss sq_sense
xsense2 sa_t2 sa_c2 sae vdd vdd vss sq_sense
xsense3 sa_t3 sa_c3 sae vdd vdd vss sq_sense
xsense4 sa_t4 sa_c4 sae vdd vdd vss sq_sense
xsense5 sa_t5 sa_c5 sae vdd vdd vss sq_sense
xsense6 sa_t6 sa_c6 sae vdd vdd vss sq_sense
xsense7 sa_t7 sa_c7 sae vdd vdd vss sq_sense

* STARTING POINT
* Newton needs the stack and amplifier nodes as well. Without them the
* operating point can fall back to gmin stepping, which drops the cell
* nodesets.
.nodeset v(wl_enable)=0 v(precharge_b)=0 v(replica_select_b)={vdd} v(rwl)=0 v(rbl)={vdd}
.nodeset v(trip)=0 v(trip_b)={vdd} v(read_on0)={vdd} v(read_b0)=0 v(sae_early)=0 v(sae)=0
.nodeset v(xrow_replica.row)=0 v(xrow_replica.row_b)={vdd} v(xrow_replica.nor_m)={0.15*vdd}
.nodeset v(xrd0.net1)=0 v(xrd0.net2)=0 v(xrd0.net3)=0
.nodeset v(xsae_and.net1)={vdd} v(xsae_and.net15)={0.18*vdd} v(xsae_and.net16)={0.18*vdd}
.nodeset v(xsae_and.net17)=0 v(replica_sa)={vdd}
.nodeset v(sa_t0)={vdd} v(sa_t1)={vdd} v(sa_t2)={vdd} v(sa_t3)={vdd} v(sa_t4)={vdd} v(sa_t5)={vdd}
+ v(sa_t6)={vdd} v(sa_t7)={vdd} v(sa_c0)={vdd} v(sa_c1)={vdd} v(sa_c2)={vdd} v(sa_c3)={vdd}
+ v(sa_c4)={vdd} v(sa_c5)={vdd} v(sa_c6)={vdd} v(sa_c7)={vdd}
.ends zscore_window_path

* ONE REPLICA COLUMN, BOTH PORTS
.subckt zscore_window_copy enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench vss
xreplica a_rbl b_rbl a_rwl b_rwl vdd vss sq_repcol

* REPLICA WIRES OF sq_array_wires
cw_a_rbl a_rbl vss 8.40f
cw_a_rwl a_rwl vss 11.52f
cw_b_rbl b_rbl vss 8.40f
cw_b_rwl b_rwl vss 11.52f

* PORT PATHS
xport_a enable_a precharge_off_a a_rwl a_rbl sae_a vdd vdd_bench vss zscore_window_path
xport_b enable_b precharge_off_b b_rwl b_rbl sae_b vdd vdd_bench vss zscore_window_path
.ends zscore_window_copy

* OFFSET COPY
* The load of the offset bench on each node: the read pass device, the idle
* pass device of the other column, a DOUT NAND input with its other input
* high and 3 fF of wire. The 20 fF bench bitline behind 2 kohm is left out
* and the sources drive the pass devices directly, so a node settles within
* 0.2 ns between decisions.
.subckt zscore_offset_copy bit_t bit_c read_b sae sa_precharge_b vdd vss
xpass_t sa_t read_b bit_t vdd sg13_lv_pmos w=1.0u l=0.13u
xpass_c sa_c read_b bit_c vdd sg13_lv_pmos w=1.0u l=0.13u
xidle_t sa_t vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xidle_c sa_c vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnand_t out_t sa_t vdd vdd vss sg13g2_nand2_1
xnand_c out_c sa_c vdd vdd vss sg13g2_nand2_1
cwire_t sa_t vss 3f
cwire_c sa_c vss 3f
xsense sa_t sa_c sae sa_precharge_b vdd vss sq_sense
.nodeset v(sa_t)={vdd-0.06} v(sa_c)={vdd-0.06} v(out_t)=0 v(out_c)=0
.ends zscore_offset_copy

* OFFSET DRIVERS
* sq_ctrl's drivers of the isolation line, SAE and amplifier precharge, for
* eight amplifiers. SAE is timed by the bench rather than through the AND4,
* because the time from isolation to SAE does not move the offset and a
* shorter cycle saves CPU time.
.subckt zscore_offset_driver read_on sense precharge_on read_b sae sa_precharge_b vdd vdd_bench vss
xread_buf      read_on_in read_on vdd_bench vss sg13g2_buf_2
xsense_buf     sae_early sense vdd_bench vss sg13g2_buf_2
xprecharge_buf precharge_in precharge_on vdd_bench vss sg13g2_buf_2
xrd_drv        read_b read_on_in vdd vss sg13g2_inv_4
xsae_drv       sae sae_early vdd vss sg13g2_buf_4
xsap_drv       sa_precharge_b precharge_in vdd vss sg13g2_inv_4
.nodeset v(read_on_in)={vdd} v(read_b)=0 v(sae_early)=0 v(sae)=0
.nodeset v(precharge_in)=0 v(sa_precharge_b)={vdd}
.ends zscore_offset_driver

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CELL COPIES
* Each cell holds 0 on q. Both wordlines are high, so both ports' read
* currents share the pull-down.
vwordline wordline 0 {vdd}
va_bl1 a_bl1 0 {vdd}
va_blb1 a_blb1 0 {vdd}
vb_bl1 b_bl1 0 {vdd}
vb_blb1 b_blb1 0 {vdd}
xc1 a_bl1 a_blb1 b_bl1 b_blb1 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc1.q)={0.12*vdd} v(xc1.qb)={vdd}
va_bl2 a_bl2 0 {vdd}
va_blb2 a_blb2 0 {vdd}
vb_bl2 b_bl2 0 {vdd}
vb_blb2 b_blb2 0 {vdd}
xc2 a_bl2 a_blb2 b_bl2 b_blb2 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc2.q)={0.12*vdd} v(xc2.qb)={vdd}
va_bl3 a_bl3 0 {vdd}
va_blb3 a_blb3 0 {vdd}
vb_bl3 b_bl3 0 {vdd}
vb_blb3 b_blb3 0 {vdd}
xc3 a_bl3 a_blb3 b_bl3 b_blb3 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc3.q)={0.12*vdd} v(xc3.qb)={vdd}
va_bl4 a_bl4 0 {vdd}
va_blb4 a_blb4 0 {vdd}
vb_bl4 b_bl4 0 {vdd}
vb_blb4 b_blb4 0 {vdd}
xc4 a_bl4 a_blb4 b_bl4 b_blb4 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc4.q)={0.12*vdd} v(xc4.qb)={vdd}
va_bl5 a_bl5 0 {vdd}
va_blb5 a_blb5 0 {vdd}
vb_bl5 b_bl5 0 {vdd}
vb_blb5 b_blb5 0 {vdd}
xc5 a_bl5 a_blb5 b_bl5 b_blb5 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc5.q)={0.12*vdd} v(xc5.qb)={vdd}
va_bl6 a_bl6 0 {vdd}
va_blb6 a_blb6 0 {vdd}
vb_bl6 b_bl6 0 {vdd}
vb_blb6 b_blb6 0 {vdd}
xc6 a_bl6 a_blb6 b_bl6 b_blb6 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc6.q)={0.12*vdd} v(xc6.qb)={vdd}
va_bl7 a_bl7 0 {vdd}
va_blb7 a_blb7 0 {vdd}
vb_bl7 b_bl7 0 {vdd}
vb_blb7 b_blb7 0 {vdd}
xc7 a_bl7 a_blb7 b_bl7 b_blb7 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc7.q)={0.12*vdd} v(xc7.qb)={vdd}
va_bl8 a_bl8 0 {vdd}
va_blb8 a_blb8 0 {vdd}
vb_bl8 b_bl8 0 {vdd}
vb_blb8 b_blb8 0 {vdd}
xc8 a_bl8 a_blb8 b_bl8 b_blb8 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc8.q)={0.12*vdd} v(xc8.qb)={vdd}
va_bl9 a_bl9 0 {vdd}
va_blb9 a_blb9 0 {vdd}
vb_bl9 b_bl9 0 {vdd}
vb_blb9 b_blb9 0 {vdd}
xc9 a_bl9 a_blb9 b_bl9 b_blb9 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc9.q)={0.12*vdd} v(xc9.qb)={vdd}
va_bl10 a_bl10 0 {vdd}
va_blb10 a_blb10 0 {vdd}
vb_bl10 b_bl10 0 {vdd}
vb_blb10 b_blb10 0 {vdd}
xc10 a_bl10 a_blb10 b_bl10 b_blb10 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc10.q)={0.12*vdd} v(xc10.qb)={vdd}
va_bl11 a_bl11 0 {vdd}
va_blb11 a_blb11 0 {vdd}
vb_bl11 b_bl11 0 {vdd}
vb_blb11 b_blb11 0 {vdd}
xc11 a_bl11 a_blb11 b_bl11 b_blb11 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc11.q)={0.12*vdd} v(xc11.qb)={vdd}
va_bl12 a_bl12 0 {vdd}
va_blb12 a_blb12 0 {vdd}
vb_bl12 b_bl12 0 {vdd}
vb_blb12 b_blb12 0 {vdd}
xc12 a_bl12 a_blb12 b_bl12 b_blb12 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc12.q)={0.12*vdd} v(xc12.qb)={vdd}
va_bl13 a_bl13 0 {vdd}
va_blb13 a_blb13 0 {vdd}
vb_bl13 b_bl13 0 {vdd}
vb_blb13 b_blb13 0 {vdd}
xc13 a_bl13 a_blb13 b_bl13 b_blb13 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc13.q)={0.12*vdd} v(xc13.qb)={vdd}
va_bl14 a_bl14 0 {vdd}
va_blb14 a_blb14 0 {vdd}
vb_bl14 b_bl14 0 {vdd}
vb_blb14 b_blb14 0 {vdd}
xc14 a_bl14 a_blb14 b_bl14 b_blb14 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc14.q)={0.12*vdd} v(xc14.qb)={vdd}
va_bl15 a_bl15 0 {vdd}
va_blb15 a_blb15 0 {vdd}
vb_bl15 b_bl15 0 {vdd}
vb_blb15 b_blb15 0 {vdd}
xc15 a_bl15 a_blb15 b_bl15 b_blb15 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc15.q)={0.12*vdd} v(xc15.qb)={vdd}
va_bl16 a_bl16 0 {vdd}
va_blb16 a_blb16 0 {vdd}
vb_bl16 b_bl16 0 {vdd}
vb_blb16 b_blb16 0 {vdd}
xc16 a_bl16 a_blb16 b_bl16 b_blb16 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc16.q)={0.12*vdd} v(xc16.qb)={vdd}
va_bl17 a_bl17 0 {vdd}
va_blb17 a_blb17 0 {vdd}
vb_bl17 b_bl17 0 {vdd}
vb_blb17 b_blb17 0 {vdd}
xc17 a_bl17 a_blb17 b_bl17 b_blb17 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc17.q)={0.12*vdd} v(xc17.qb)={vdd}
va_bl18 a_bl18 0 {vdd}
va_blb18 a_blb18 0 {vdd}
vb_bl18 b_bl18 0 {vdd}
vb_blb18 b_blb18 0 {vdd}
xc18 a_bl18 a_blb18 b_bl18 b_blb18 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc18.q)={0.12*vdd} v(xc18.qb)={vdd}
va_bl19 a_bl19 0 {vdd}
va_blb19 a_blb19 0 {vdd}
vb_bl19 b_bl19 0 {vdd}
vb_blb19 b_blb19 0 {vdd}
xc19 a_bl19 a_blb19 b_bl19 b_blb19 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc19.q)={0.12*vdd} v(xc19.qb)={vdd}
va_bl20 a_bl20 0 {vdd}
va_blb20 a_blb20 0 {vdd}
vb_bl20 b_bl20 0 {vdd}
vb_blb20 b_blb20 0 {vdd}
xc20 a_bl20 a_blb20 b_bl20 b_blb20 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc20.q)={0.12*vdd} v(xc20.qb)={vdd}
va_bl21 a_bl21 0 {vdd}
va_blb21 a_blb21 0 {vdd}
vb_bl21 b_bl21 0 {vdd}
vb_blb21 b_blb21 0 {vdd}
xc21 a_bl21 a_blb21 b_bl21 b_blb21 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc21.q)={0.12*vdd} v(xc21.qb)={vdd}
va_bl22 a_bl22 0 {vdd}
va_blb22 a_blb22 0 {vdd}
vb_bl22 b_bl22 0 {vdd}
vb_blb22 b_blb22 0 {vdd}
xc22 a_bl22 a_blb22 b_bl22 b_blb22 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc22.q)={0.12*vdd} v(xc22.qb)={vdd}
va_bl23 a_bl23 0 {vdd}
va_blb23 a_blb23 0 {vdd}
vb_bl23 b_bl23 0 {vdd}
vb_blb23 b_blb23 0 {vdd}
xc23 a_bl23 a_blb23 b_bl23 b_blb23 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc23.q)={0.12*vdd} v(xc23.qb)={vdd}
va_bl24 a_bl24 0 {vdd}
va_blb24 a_blb24 0 {vdd}
vb_bl24 b_bl24 0 {vdd}
vb_blb24 b_blb24 0 {vdd}
xc24 a_bl24 a_blb24 b_bl24 b_blb24 wordline wordline vdd 0 sq_cell8t
.nodeset v(xc24.q)={0.12*vdd} v(xc24.qb)={vdd}

* WINDOW COPIES
* Port A's enable rises here. The control block moves the edge to port B
* for the second transient and keeps the idle port precharged.
venable_a enable_a 0 pwl 0 0 150p 0 250p {vdd}
venable_b enable_b 0 pwl 0 0
vprecharge_a precharge_off_a 0 pwl 0 0 20p 0 120p {vdd}
vprecharge_b precharge_off_b 0 pwl 0 0
xwin1 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin2 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin3 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin4 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin5 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin6 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin7 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin8 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin9 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin10 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin11 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin12 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin13 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin14 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin15 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin16 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin17 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin18 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin19 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin20 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin21 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin22 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin23 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy
xwin24 enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy

* OFFSET COPIES
* K amplifiers per port, eight to a driver. As in the offset bench, each
* bitline pair sits at vdd - 60 mV +/- dv/2, and the control block sets dv
* for every bisection step.
vread_on read_on 0 pwl 0 {vdd} 20p {vdd} 70p 0
vsense sense 0 pwl 0 0 200p 0 250p {vdd}
vprecharge_on precharge_on 0 pwl 0 0
xdriver1 read_on sense precharge_on read_b1 sae1 sa_precharge_b1 vdd vdd_bench 0 zscore_offset_driver
xdriver2 read_on sense precharge_on read_b2 sae2 sa_precharge_b2 vdd vdd_bench 0 zscore_offset_driver
xdriver3 read_on sense precharge_on read_b3 sae3 sa_precharge_b3 vdd vdd_bench 0 zscore_offset_driver
xdriver4 read_on sense precharge_on read_b4 sae4 sa_precharge_b4 vdd vdd_bench 0 zscore_offset_driver
xdriver5 read_on sense precharge_on read_b5 sae5 sa_precharge_b5 vdd vdd_bench 0 zscore_offset_driver
xdriver6 read_on sense precharge_on read_b6 sae6 sa_precharge_b6 vdd vdd_bench 0 zscore_offset_driver
vbit_t_a1 bit_t_a1 0 {vdd-0.06}
vbit_c_a1 bit_c_a1 0 {vdd-0.06}
xoffset_a1 bit_t_a1 bit_c_a1 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a2 bit_t_a2 0 {vdd-0.06}
vbit_c_a2 bit_c_a2 0 {vdd-0.06}
xoffset_a2 bit_t_a2 bit_c_a2 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a3 bit_t_a3 0 {vdd-0.06}
vbit_c_a3 bit_c_a3 0 {vdd-0.06}
xoffset_a3 bit_t_a3 bit_c_a3 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a4 bit_t_a4 0 {vdd-0.06}
vbit_c_a4 bit_c_a4 0 {vdd-0.06}
xoffset_a4 bit_t_a4 bit_c_a4 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a5 bit_t_a5 0 {vdd-0.06}
vbit_c_a5 bit_c_a5 0 {vdd-0.06}
xoffset_a5 bit_t_a5 bit_c_a5 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a6 bit_t_a6 0 {vdd-0.06}
vbit_c_a6 bit_c_a6 0 {vdd-0.06}
xoffset_a6 bit_t_a6 bit_c_a6 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a7 bit_t_a7 0 {vdd-0.06}
vbit_c_a7 bit_c_a7 0 {vdd-0.06}
xoffset_a7 bit_t_a7 bit_c_a7 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a8 bit_t_a8 0 {vdd-0.06}
vbit_c_a8 bit_c_a8 0 {vdd-0.06}
xoffset_a8 bit_t_a8 bit_c_a8 read_b1 sae1 sa_precharge_b1 vdd 0 zscore_offset_copy
vbit_t_a9 bit_t_a9 0 {vdd-0.06}
vbit_c_a9 bit_c_a9 0 {vdd-0.06}
xoffset_a9 bit_t_a9 bit_c_a9 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a10 bit_t_a10 0 {vdd-0.06}
vbit_c_a10 bit_c_a10 0 {vdd-0.06}
xoffset_a10 bit_t_a10 bit_c_a10 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a11 bit_t_a11 0 {vdd-0.06}
vbit_c_a11 bit_c_a11 0 {vdd-0.06}
xoffset_a11 bit_t_a11 bit_c_a11 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a12 bit_t_a12 0 {vdd-0.06}
vbit_c_a12 bit_c_a12 0 {vdd-0.06}
xoffset_a12 bit_t_a12 bit_c_a12 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a13 bit_t_a13 0 {vdd-0.06}
vbit_c_a13 bit_c_a13 0 {vdd-0.06}
xoffset_a13 bit_t_a13 bit_c_a13 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a14 bit_t_a14 0 {vdd-0.06}
vbit_c_a14 bit_c_a14 0 {vdd-0.06}
xoffset_a14 bit_t_a14 bit_c_a14 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a15 bit_t_a15 0 {vdd-0.06}
vbit_c_a15 bit_c_a15 0 {vdd-0.06}
xoffset_a15 bit_t_a15 bit_c_a15 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a16 bit_t_a16 0 {vdd-0.06}
vbit_c_a16 bit_c_a16 0 {vdd-0.06}
xoffset_a16 bit_t_a16 bit_c_a16 read_b2 sae2 sa_precharge_b2 vdd 0 zscore_offset_copy
vbit_t_a17 bit_t_a17 0 {vdd-0.06}
vbit_c_a17 bit_c_a17 0 {vdd-0.06}
xoffset_a17 bit_t_a17 bit_c_a17 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a18 bit_t_a18 0 {vdd-0.06}
vbit_c_a18 bit_c_a18 0 {vdd-0.06}
xoffset_a18 bit_t_a18 bit_c_a18 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a19 bit_t_a19 0 {vdd-0.06}
vbit_c_a19 bit_c_a19 0 {vdd-0.06}
xoffset_a19 bit_t_a19 bit_c_a19 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a20 bit_t_a20 0 {vdd-0.06}
vbit_c_a20 bit_c_a20 0 {vdd-0.06}
xoffset_a20 bit_t_a20 bit_c_a20 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a21 bit_t_a21 0 {vdd-0.06}
vbit_c_a21 bit_c_a21 0 {vdd-0.06}
xoffset_a21 bit_t_a21 bit_c_a21 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a22 bit_t_a22 0 {vdd-0.06}
vbit_c_a22 bit_c_a22 0 {vdd-0.06}
xoffset_a22 bit_t_a22 bit_c_a22 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a23 bit_t_a23 0 {vdd-0.06}
vbit_c_a23 bit_c_a23 0 {vdd-0.06}
xoffset_a23 bit_t_a23 bit_c_a23 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_a24 bit_t_a24 0 {vdd-0.06}
vbit_c_a24 bit_c_a24 0 {vdd-0.06}
xoffset_a24 bit_t_a24 bit_c_a24 read_b3 sae3 sa_precharge_b3 vdd 0 zscore_offset_copy
vbit_t_b1 bit_t_b1 0 {vdd-0.06}
vbit_c_b1 bit_c_b1 0 {vdd-0.06}
xoffset_b1 bit_t_b1 bit_c_b1 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b2 bit_t_b2 0 {vdd-0.06}
vbit_c_b2 bit_c_b2 0 {vdd-0.06}
xoffset_b2 bit_t_b2 bit_c_b2 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b3 bit_t_b3 0 {vdd-0.06}
vbit_c_b3 bit_c_b3 0 {vdd-0.06}
xoffset_b3 bit_t_b3 bit_c_b3 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b4 bit_t_b4 0 {vdd-0.06}
vbit_c_b4 bit_c_b4 0 {vdd-0.06}
xoffset_b4 bit_t_b4 bit_c_b4 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b5 bit_t_b5 0 {vdd-0.06}
vbit_c_b5 bit_c_b5 0 {vdd-0.06}
xoffset_b5 bit_t_b5 bit_c_b5 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b6 bit_t_b6 0 {vdd-0.06}
vbit_c_b6 bit_c_b6 0 {vdd-0.06}
xoffset_b6 bit_t_b6 bit_c_b6 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b7 bit_t_b7 0 {vdd-0.06}
vbit_c_b7 bit_c_b7 0 {vdd-0.06}
xoffset_b7 bit_t_b7 bit_c_b7 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b8 bit_t_b8 0 {vdd-0.06}
vbit_c_b8 bit_c_b8 0 {vdd-0.06}
xoffset_b8 bit_t_b8 bit_c_b8 read_b4 sae4 sa_precharge_b4 vdd 0 zscore_offset_copy
vbit_t_b9 bit_t_b9 0 {vdd-0.06}
vbit_c_b9 bit_c_b9 0 {vdd-0.06}
xoffset_b9 bit_t_b9 bit_c_b9 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b10 bit_t_b10 0 {vdd-0.06}
vbit_c_b10 bit_c_b10 0 {vdd-0.06}
xoffset_b10 bit_t_b10 bit_c_b10 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b11 bit_t_b11 0 {vdd-0.06}
vbit_c_b11 bit_c_b11 0 {vdd-0.06}
xoffset_b11 bit_t_b11 bit_c_b11 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b12 bit_t_b12 0 {vdd-0.06}
vbit_c_b12 bit_c_b12 0 {vdd-0.06}
xoffset_b12 bit_t_b12 bit_c_b12 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b13 bit_t_b13 0 {vdd-0.06}
vbit_c_b13 bit_c_b13 0 {vdd-0.06}
xoffset_b13 bit_t_b13 bit_c_b13 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b14 bit_t_b14 0 {vdd-0.06}
vbit_c_b14 bit_c_b14 0 {vdd-0.06}
xoffset_b14 bit_t_b14 bit_c_b14 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b15 bit_t_b15 0 {vdd-0.06}
vbit_c_b15 bit_c_b15 0 {vdd-0.06}
xoffset_b15 bit_t_b15 bit_c_b15 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b16 bit_t_b16 0 {vdd-0.06}
vbit_c_b16 bit_c_b16 0 {vdd-0.06}
xoffset_b16 bit_t_b16 bit_c_b16 read_b5 sae5 sa_precharge_b5 vdd 0 zscore_offset_copy
vbit_t_b17 bit_t_b17 0 {vdd-0.06}
vbit_c_b17 bit_c_b17 0 {vdd-0.06}
xoffset_b17 bit_t_b17 bit_c_b17 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b18 bit_t_b18 0 {vdd-0.06}
vbit_c_b18 bit_c_b18 0 {vdd-0.06}
xoffset_b18 bit_t_b18 bit_c_b18 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b19 bit_t_b19 0 {vdd-0.06}
vbit_c_b19 bit_c_b19 0 {vdd-0.06}
xoffset_b19 bit_t_b19 bit_c_b19 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b20 bit_t_b20 0 {vdd-0.06}
vbit_c_b20 bit_c_b20 0 {vdd-0.06}
xoffset_b20 bit_t_b20 bit_c_b20 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b21 bit_t_b21 0 {vdd-0.06}
vbit_c_b21 bit_c_b21 0 {vdd-0.06}
xoffset_b21 bit_t_b21 bit_c_b21 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b22 bit_t_b22 0 {vdd-0.06}
vbit_c_b22 bit_c_b22 0 {vdd-0.06}
xoffset_b22 bit_t_b22 bit_c_b22 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b23 bit_t_b23 0 {vdd-0.06}
vbit_c_b23 bit_c_b23 0 {vdd-0.06}
xoffset_b23 bit_t_b23 bit_c_b23 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy
vbit_t_b24 bit_t_b24 0 {vdd-0.06}
vbit_c_b24 bit_c_b24 0 {vdd-0.06}
xoffset_b24 bit_t_b24 bit_c_b24 read_b6 sae6 sa_precharge_b6 vdd 0 zscore_offset_copy

* PAUSE CONDITIONS
* Observers only, each a two-input minimum, because one wide expression
* costs more CPU time than the devices. sae_a_low and sae_b_low are the
* lowest SAE of a port and sense_low the lowest offset SAE, over vdd.
* split_low is three times the smallest split of an offset copy over vdd,
* so 0.45 means that every latch has split by 0.15 vdd.
bsae_a_0_0 sae_a_0_0 0 v=min(v(xwin1.sae_a), v(xwin2.sae_a))
bsae_a_0_1 sae_a_0_1 0 v=min(v(xwin3.sae_a), v(xwin4.sae_a))
bsae_a_0_2 sae_a_0_2 0 v=min(v(xwin5.sae_a), v(xwin6.sae_a))
bsae_a_0_3 sae_a_0_3 0 v=min(v(xwin7.sae_a), v(xwin8.sae_a))
bsae_a_0_4 sae_a_0_4 0 v=min(v(xwin9.sae_a), v(xwin10.sae_a))
bsae_a_0_5 sae_a_0_5 0 v=min(v(xwin11.sae_a), v(xwin12.sae_a))
bsae_a_0_6 sae_a_0_6 0 v=min(v(xwin13.sae_a), v(xwin14.sae_a))
bsae_a_0_7 sae_a_0_7 0 v=min(v(xwin15.sae_a), v(xwin16.sae_a))
bsae_a_0_8 sae_a_0_8 0 v=min(v(xwin17.sae_a), v(xwin18.sae_a))
bsae_a_0_9 sae_a_0_9 0 v=min(v(xwin19.sae_a), v(xwin20.sae_a))
bsae_a_0_10 sae_a_0_10 0 v=min(v(xwin21.sae_a), v(xwin22.sae_a))
bsae_a_0_11 sae_a_0_11 0 v=min(v(xwin23.sae_a), v(xwin24.sae_a))
bsae_a_1_0 sae_a_1_0 0 v=min(v(sae_a_0_0), v(sae_a_0_1))
bsae_a_1_1 sae_a_1_1 0 v=min(v(sae_a_0_2), v(sae_a_0_3))
bsae_a_1_2 sae_a_1_2 0 v=min(v(sae_a_0_4), v(sae_a_0_5))
bsae_a_1_3 sae_a_1_3 0 v=min(v(sae_a_0_6), v(sae_a_0_7))
bsae_a_1_4 sae_a_1_4 0 v=min(v(sae_a_0_8), v(sae_a_0_9))
bsae_a_1_5 sae_a_1_5 0 v=min(v(sae_a_0_10), v(sae_a_0_11))
bsae_a_2_0 sae_a_2_0 0 v=min(v(sae_a_1_0), v(sae_a_1_1))
bsae_a_2_1 sae_a_2_1 0 v=min(v(sae_a_1_2), v(sae_a_1_3))
bsae_a_2_2 sae_a_2_2 0 v=min(v(sae_a_1_4), v(sae_a_1_5))
bsae_a_3_0 sae_a_3_0 0 v=min(v(sae_a_2_0), v(sae_a_2_1))
bsae_a_4_0 sae_a_4_0 0 v=min(v(sae_a_3_0), v(sae_a_2_2))
bsae_a_low sae_a_low 0 v=v(sae_a_4_0)/{vdd}
bsae_b_0_0 sae_b_0_0 0 v=min(v(xwin1.sae_b), v(xwin2.sae_b))
bsae_b_0_1 sae_b_0_1 0 v=min(v(xwin3.sae_b), v(xwin4.sae_b))
bsae_b_0_2 sae_b_0_2 0 v=min(v(xwin5.sae_b), v(xwin6.sae_b))
bsae_b_0_3 sae_b_0_3 0 v=min(v(xwin7.sae_b), v(xwin8.sae_b))
bsae_b_0_4 sae_b_0_4 0 v=min(v(xwin9.sae_b), v(xwin10.sae_b))
bsae_b_0_5 sae_b_0_5 0 v=min(v(xwin11.sae_b), v(xwin12.sae_b))
bsae_b_0_6 sae_b_0_6 0 v=min(v(xwin13.sae_b), v(xwin14.sae_b))
bsae_b_0_7 sae_b_0_7 0 v=min(v(xwin15.sae_b), v(xwin16.sae_b))
bsae_b_0_8 sae_b_0_8 0 v=min(v(xwin17.sae_b), v(xwin18.sae_b))
bsae_b_0_9 sae_b_0_9 0 v=min(v(xwin19.sae_b), v(xwin20.sae_b))
bsae_b_0_10 sae_b_0_10 0 v=min(v(xwin21.sae_b), v(xwin22.sae_b))
bsae_b_0_11 sae_b_0_11 0 v=min(v(xwin23.sae_b), v(xwin24.sae_b))
bsae_b_1_0 sae_b_1_0 0 v=min(v(sae_b_0_0), v(sae_b_0_1))
bsae_b_1_1 sae_b_1_1 0 v=min(v(sae_b_0_2), v(sae_b_0_3))
bsae_b_1_2 sae_b_1_2 0 v=min(v(sae_b_0_4), v(sae_b_0_5))
bsae_b_1_3 sae_b_1_3 0 v=min(v(sae_b_0_6), v(sae_b_0_7))
bsae_b_1_4 sae_b_1_4 0 v=min(v(sae_b_0_8), v(sae_b_0_9))
bsae_b_1_5 sae_b_1_5 0 v=min(v(sae_b_0_10), v(sae_b_0_11))
bsae_b_2_0 sae_b_2_0 0 v=min(v(sae_b_1_0), v(sae_b_1_1))
bsae_b_2_1 sae_b_2_1 0 v=min(v(sae_b_1_2), v(sae_b_1_3))
bsae_b_2_2 sae_b_2_2 0 v=min(v(sae_b_1_4), v(sae_b_1_5))
bsae_b_3_0 sae_b_3_0 0 v=min(v(sae_b_2_0), v(sae_b_2_1))
bsae_b_4_0 sae_b_4_0 0 v=min(v(sae_b_3_0), v(sae_b_2_2))
bsae_b_low sae_b_low 0 v=v(sae_b_4_0)/{vdd}
bsplit_a1 split_a1 0 v=abs(v(xoffset_a1.sa_t)-v(xoffset_a1.sa_c))
bsplit_a2 split_a2 0 v=abs(v(xoffset_a2.sa_t)-v(xoffset_a2.sa_c))
bsplit_a3 split_a3 0 v=abs(v(xoffset_a3.sa_t)-v(xoffset_a3.sa_c))
bsplit_a4 split_a4 0 v=abs(v(xoffset_a4.sa_t)-v(xoffset_a4.sa_c))
bsplit_a5 split_a5 0 v=abs(v(xoffset_a5.sa_t)-v(xoffset_a5.sa_c))
bsplit_a6 split_a6 0 v=abs(v(xoffset_a6.sa_t)-v(xoffset_a6.sa_c))
bsplit_a7 split_a7 0 v=abs(v(xoffset_a7.sa_t)-v(xoffset_a7.sa_c))
bsplit_a8 split_a8 0 v=abs(v(xoffset_a8.sa_t)-v(xoffset_a8.sa_c))
bsplit_a9 split_a9 0 v=abs(v(xoffset_a9.sa_t)-v(xoffset_a9.sa_c))
bsplit_a10 split_a10 0 v=abs(v(xoffset_a10.sa_t)-v(xoffset_a10.sa_c))
bsplit_a11 split_a11 0 v=abs(v(xoffset_a11.sa_t)-v(xoffset_a11.sa_c))
bsplit_a12 split_a12 0 v=abs(v(xoffset_a12.sa_t)-v(xoffset_a12.sa_c))
bsplit_a13 split_a13 0 v=abs(v(xoffset_a13.sa_t)-v(xoffset_a13.sa_c))
bsplit_a14 split_a14 0 v=abs(v(xoffset_a14.sa_t)-v(xoffset_a14.sa_c))
bsplit_a15 split_a15 0 v=abs(v(xoffset_a15.sa_t)-v(xoffset_a15.sa_c))
bsplit_a16 split_a16 0 v=abs(v(xoffset_a16.sa_t)-v(xoffset_a16.sa_c))
bsplit_a17 split_a17 0 v=abs(v(xoffset_a17.sa_t)-v(xoffset_a17.sa_c))
bsplit_a18 split_a18 0 v=abs(v(xoffset_a18.sa_t)-v(xoffset_a18.sa_c))
bsplit_a19 split_a19 0 v=abs(v(xoffset_a19.sa_t)-v(xoffset_a19.sa_c))
bsplit_a20 split_a20 0 v=abs(v(xoffset_a20.sa_t)-v(xoffset_a20.sa_c))
bsplit_a21 split_a21 0 v=abs(v(xoffset_a21.sa_t)-v(xoffset_a21.sa_c))
bsplit_a22 split_a22 0 v=abs(v(xoffset_a22.sa_t)-v(xoffset_a22.sa_c))
bsplit_a23 split_a23 0 v=abs(v(xoffset_a23.sa_t)-v(xoffset_a23.sa_c))
bsplit_a24 split_a24 0 v=abs(v(xoffset_a24.sa_t)-v(xoffset_a24.sa_c))
bsplit_b1 split_b1 0 v=abs(v(xoffset_b1.sa_t)-v(xoffset_b1.sa_c))
bsplit_b2 split_b2 0 v=abs(v(xoffset_b2.sa_t)-v(xoffset_b2.sa_c))
bsplit_b3 split_b3 0 v=abs(v(xoffset_b3.sa_t)-v(xoffset_b3.sa_c))
bsplit_b4 split_b4 0 v=abs(v(xoffset_b4.sa_t)-v(xoffset_b4.sa_c))
bsplit_b5 split_b5 0 v=abs(v(xoffset_b5.sa_t)-v(xoffset_b5.sa_c))
bsplit_b6 split_b6 0 v=abs(v(xoffset_b6.sa_t)-v(xoffset_b6.sa_c))
bsplit_b7 split_b7 0 v=abs(v(xoffset_b7.sa_t)-v(xoffset_b7.sa_c))
bsplit_b8 split_b8 0 v=abs(v(xoffset_b8.sa_t)-v(xoffset_b8.sa_c))
bsplit_b9 split_b9 0 v=abs(v(xoffset_b9.sa_t)-v(xoffset_b9.sa_c))
bsplit_b10 split_b10 0 v=abs(v(xoffset_b10.sa_t)-v(xoffset_b10.sa_c))
bsplit_b11 split_b11 0 v=abs(v(xoffset_b11.sa_t)-v(xoffset_b11.sa_c))
bsplit_b12 split_b12 0 v=abs(v(xoffset_b12.sa_t)-v(xoffset_b12.sa_c))
bsplit_b13 split_b13 0 v=abs(v(xoffset_b13.sa_t)-v(xoffset_b13.sa_c))
bsplit_b14 split_b14 0 v=abs(v(xoffset_b14.sa_t)-v(xoffset_b14.sa_c))
bsplit_b15 split_b15 0 v=abs(v(xoffset_b15.sa_t)-v(xoffset_b15.sa_c))
bsplit_b16 split_b16 0 v=abs(v(xoffset_b16.sa_t)-v(xoffset_b16.sa_c))
bsplit_b17 split_b17 0 v=abs(v(xoffset_b17.sa_t)-v(xoffset_b17.sa_c))
bsplit_b18 split_b18 0 v=abs(v(xoffset_b18.sa_t)-v(xoffset_b18.sa_c))
bsplit_b19 split_b19 0 v=abs(v(xoffset_b19.sa_t)-v(xoffset_b19.sa_c))
bsplit_b20 split_b20 0 v=abs(v(xoffset_b20.sa_t)-v(xoffset_b20.sa_c))
bsplit_b21 split_b21 0 v=abs(v(xoffset_b21.sa_t)-v(xoffset_b21.sa_c))
bsplit_b22 split_b22 0 v=abs(v(xoffset_b22.sa_t)-v(xoffset_b22.sa_c))
bsplit_b23 split_b23 0 v=abs(v(xoffset_b23.sa_t)-v(xoffset_b23.sa_c))
bsplit_b24 split_b24 0 v=abs(v(xoffset_b24.sa_t)-v(xoffset_b24.sa_c))
bsplit_0_0 split_0_0 0 v=min(v(split_a1), v(split_a2))
bsplit_0_1 split_0_1 0 v=min(v(split_a3), v(split_a4))
bsplit_0_2 split_0_2 0 v=min(v(split_a5), v(split_a6))
bsplit_0_3 split_0_3 0 v=min(v(split_a7), v(split_a8))
bsplit_0_4 split_0_4 0 v=min(v(split_a9), v(split_a10))
bsplit_0_5 split_0_5 0 v=min(v(split_a11), v(split_a12))
bsplit_0_6 split_0_6 0 v=min(v(split_a13), v(split_a14))
bsplit_0_7 split_0_7 0 v=min(v(split_a15), v(split_a16))
bsplit_0_8 split_0_8 0 v=min(v(split_a17), v(split_a18))
bsplit_0_9 split_0_9 0 v=min(v(split_a19), v(split_a20))
bsplit_0_10 split_0_10 0 v=min(v(split_a21), v(split_a22))
bsplit_0_11 split_0_11 0 v=min(v(split_a23), v(split_a24))
bsplit_0_12 split_0_12 0 v=min(v(split_b1), v(split_b2))
bsplit_0_13 split_0_13 0 v=min(v(split_b3), v(split_b4))
bsplit_0_14 split_0_14 0 v=min(v(split_b5), v(split_b6))
bsplit_0_15 split_0_15 0 v=min(v(split_b7), v(split_b8))
bsplit_0_16 split_0_16 0 v=min(v(split_b9), v(split_b10))
bsplit_0_17 split_0_17 0 v=min(v(split_b11), v(split_b12))
bsplit_0_18 split_0_18 0 v=min(v(split_b13), v(split_b14))
bsplit_0_19 split_0_19 0 v=min(v(split_b15), v(split_b16))
bsplit_0_20 split_0_20 0 v=min(v(split_b17), v(split_b18))
bsplit_0_21 split_0_21 0 v=min(v(split_b19), v(split_b20))
bsplit_0_22 split_0_22 0 v=min(v(split_b21), v(split_b22))
bsplit_0_23 split_0_23 0 v=min(v(split_b23), v(split_b24))
bsplit_1_0 split_1_0 0 v=min(v(split_0_0), v(split_0_1))
bsplit_1_1 split_1_1 0 v=min(v(split_0_2), v(split_0_3))
bsplit_1_2 split_1_2 0 v=min(v(split_0_4), v(split_0_5))
bsplit_1_3 split_1_3 0 v=min(v(split_0_6), v(split_0_7))
bsplit_1_4 split_1_4 0 v=min(v(split_0_8), v(split_0_9))
bsplit_1_5 split_1_5 0 v=min(v(split_0_10), v(split_0_11))
bsplit_1_6 split_1_6 0 v=min(v(split_0_12), v(split_0_13))
bsplit_1_7 split_1_7 0 v=min(v(split_0_14), v(split_0_15))
bsplit_1_8 split_1_8 0 v=min(v(split_0_16), v(split_0_17))
bsplit_1_9 split_1_9 0 v=min(v(split_0_18), v(split_0_19))
bsplit_1_10 split_1_10 0 v=min(v(split_0_20), v(split_0_21))
bsplit_1_11 split_1_11 0 v=min(v(split_0_22), v(split_0_23))
bsplit_2_0 split_2_0 0 v=min(v(split_1_0), v(split_1_1))
bsplit_2_1 split_2_1 0 v=min(v(split_1_2), v(split_1_3))
bsplit_2_2 split_2_2 0 v=min(v(split_1_4), v(split_1_5))
bsplit_2_3 split_2_3 0 v=min(v(split_1_6), v(split_1_7))
bsplit_2_4 split_2_4 0 v=min(v(split_1_8), v(split_1_9))
bsplit_2_5 split_2_5 0 v=min(v(split_1_10), v(split_1_11))
bsplit_3_0 split_3_0 0 v=min(v(split_2_0), v(split_2_1))
bsplit_3_1 split_3_1 0 v=min(v(split_2_2), v(split_2_3))
bsplit_3_2 split_3_2 0 v=min(v(split_2_4), v(split_2_5))
bsplit_4_0 split_4_0 0 v=min(v(split_3_0), v(split_3_1))
bsplit_5_0 split_5_0 0 v=min(v(split_4_0), v(split_3_2))
bsplit_low split_low 0 v=3*v(split_5_0)/{vdd}
bsense_0_0 sense_0_0 0 v=min(v(sae1), v(sae2))
bsense_0_1 sense_0_1 0 v=min(v(sae3), v(sae4))
bsense_0_2 sense_0_2 0 v=min(v(sae5), v(sae6))
bsense_1_0 sense_1_0 0 v=min(v(sense_0_0), v(sense_0_1))
bsense_2_0 sense_2_0 0 v=min(v(sense_1_0), v(sense_0_2))
bsense_low sense_low 0 v=v(sense_2_0)/{vdd}
bdone_a done_a 0 v=min(v(sae_a_low), v(split_low)/0.75)
bdone_b done_b 0 v=min(v(sae_b_low), v(split_low)/0.75)

.control
set num_threads=1

* RESULTS
* The file is spoiled first, so a run that stops early leaves no figures.
echo "incomplete run" > zscore_mc.txt
setplot new
set results = $curplot
let copies = 24
let decisions = 7
let first_b = 5
let range = 0.1
let ia_a = vector(copies)
let ia_b = vector(copies)
let t_a = vector(copies)
let t_b = vector(copies)
let lo_a = vector(copies)*0 - range
let hi_a = vector(copies)*0 + range
let lo_b = vector(copies)*0 - range
let hi_b = vector(copies)*0 + range

* TIMING
* The largest step grows as the supply falls, so the slow corners keep
* about as many points per edge as tt. The amplifier cycle stretches the
* same way, and every decision checks that its nodes had settled.
let slow = (1.2/vdd_cs)^4
let slow = slow + (1 - slow)*(slow lt 1)
let step = 20e-12*(1.2/vdd_cs)^2
let stop_time = 24e-9
let precharge_time = 150e-12*slow
let settle_time = 500e-12*slow
let sense_gap = 60e-12
let resolve_limit = 2e-9*slow
let settle_error = 0

* DECISIONS
* Transient 1 reads port A and takes four offset decisions, transient 2
* reads port B from the same replica columns and takes three. The first
* decision of each transient starts from the operating point, with the
* amplifier precharge off and the nodes at the bitline voltages. For each
* further one the run pauses, the bitline sources move, and a new cycle is
* laid after the pause: precharge, settle through the read pass, isolate,
* sense.
let d = 1
while d <= decisions
  setplot $results
  let opening = (d eq 1) + (d eq first_b)
  let closing = (d eq first_b - 1) + (d eq decisions)
  if d eq first_b
    alter @venable_a[pwl] = [ 0 0 ]
    alter @vprecharge_a[pwl] = [ 0 0 ]
    alter @venable_b[pwl] = [ 0 0 150p 0 250p $&vdd_cs ]
    alter @vprecharge_b[pwl] = [ 0 0 20p 0 120p $&vdd_cs ]
    alter @vread_on[pwl] = [ 0 $&vdd_cs 20p $&vdd_cs 70p 0 ]
    alter @vsense[pwl] = [ 0 0 200p 0 250p $&vdd_cs ]
    alter @vprecharge_on[pwl] = [ 0 0 ]
  end
  if opening
    let sense_time = 200e-12
  else
    let now = {$transient}.time[length({$transient}.time) - 1]
    let c0 = now + 10e-12
    let c1 = c0 + 50e-12
    let c2 = c1 + precharge_time
    let c3 = c2 + 50e-12
    let c4 = c3 + settle_time
    let c5 = c4 + 50e-12
    let sense_time = c5 + sense_gap
    let c6 = sense_time + 50e-12
    alter @vread_on[pwl] = [ 0 0 $&c0 0 $&c1 $&vdd_cs $&c4 $&vdd_cs $&c5 0 ]
    alter @vprecharge_on[pwl] = [ 0 0 $&c0 0 $&c1 $&vdd_cs $&c2 $&vdd_cs $&c3 0 ]
    alter @vsense[pwl] = [ 0 $&vdd_cs $&c0 $&vdd_cs $&c1 0 $&sense_time 0 $&c6 $&vdd_cs ]
  end

* PAUSE AND SAVES
* delete all clears the saves with the pauses, so each transient lists its
* vectors again after it.
  delete all
  if closing
    if d eq decisions
      stop when time > $&sense_time when v(done_b) > 0.6
    else
      stop when time > $&sense_time when v(done_a) > 0.6
    end
  else
    if opening
      stop when v(sense_low) > 0.9 when v(split_low) > 0.45
    else
      let limit = sense_time + resolve_limit
      stop when time > $&sense_time when v(split_low) > 0.45
      stop when time > $&limit
    end
  end
  if opening
    save v(sense_low) v(split_low) v(done_a) v(done_b)
    let k = 1
    while k <= copies
      set kk = "$&k"
      save v(xoffset_a{$kk}.sa_t) v(xoffset_a{$kk}.sa_c) v(xoffset_b{$kk}.sa_t) v(xoffset_b{$kk}.sa_c)
      if d eq 1
        save v(xc{$kk}.q) i(va_bl{$kk}) i(vb_bl{$kk}) v(xwin{$kk}.a_rwl) v(xwin{$kk}.sae_a)
      else
        save v(xwin{$kk}.b_rwl) v(xwin{$kk}.sae_b)
      end
      let k = k + 1
    end
    tran $&step $&stop_time
    set transient = $curplot
  else
    resume
  end

* PAUSE CHECKS
  setplot $results
  let now = stop_time
  let sense_now = 0
  let last = length({$transient}.time) - 1
  let now = {$transient}.time[last]
  if now >= stop_time*0.999
    echo "zscore: error: decision $&d ran to the end of the transient"
    quit 1
  end
  let sense_now = {$transient}.v(sense_low)[last]
  if sense_now < 0.9
    echo "zscore: error: offset SAE at $&sense_now of vdd at decision $&d"
    quit 1
  end

* SETTLING
* A failed measure leaves 10 V in t1 and so fails the check.
* The split at the start of isolation must have stopped moving: its change
* over the last third of the settling time is held under 1 mV plus 5% of
* dv. The split itself differs from dv by the latch's own gain with the
* tail off, as it does at the operating point. The first decision of a
* transient starts settled.
  let moved_a = vector(copies)*0
  let moved_b = vector(copies)*0
  if opening eq 0
    let before = c4 - settle_time/3
    set isolate_at = "$&c4"
    set before_at = "$&before"
    setplot $transient
    let count = {$results}.copies
    let change_a = vector(count)
    let change_b = vector(count)
    let k = 1
    while k <= count
      set kk = "$&k"
      let i = k - 1
      let change_a[i] = 1
      let change_b[i] = 1
      let t1 = 10
      let c1 = 0
      let t0 = 0
      let c0 = 0
      meas tran t1 find v(xoffset_a{$kk}.sa_t) at=$isolate_at > /dev/null
      meas tran c1 find v(xoffset_a{$kk}.sa_c) at=$isolate_at > /dev/null
      meas tran t0 find v(xoffset_a{$kk}.sa_t) at=$before_at > /dev/null
      meas tran c0 find v(xoffset_a{$kk}.sa_c) at=$before_at > /dev/null
      let change_a[i] = (t1 - c1) - (t0 - c0)
      let t1 = 10
      let c1 = 0
      let t0 = 0
      let c0 = 0
      meas tran t1 find v(xoffset_b{$kk}.sa_t) at=$isolate_at > /dev/null
      meas tran c1 find v(xoffset_b{$kk}.sa_c) at=$isolate_at > /dev/null
      meas tran t0 find v(xoffset_b{$kk}.sa_t) at=$before_at > /dev/null
      meas tran c0 find v(xoffset_b{$kk}.sa_c) at=$before_at > /dev/null
      let change_b[i] = (t1 - c1) - (t0 - c0)
      let k = k + 1
    end
    setplot $results
    let moved_a = {$transient}.change_a
    let moved_b = {$transient}.change_b
  end
  let worst = 2
  let worst_b = 2
  let worst = vecmax(abs(moved_a)/(1e-3 + 0.05*abs(lo_a + hi_a)/2))
  let worst_b = vecmax(abs(moved_b)/(1e-3 + 0.05*abs(lo_b + hi_b)/2))
  let worst = worst + (worst_b - worst)*(worst_b gt worst)
  let settle_error = settle_error + (worst - settle_error)*(worst gt settle_error)
  if worst > 1
    echo "zscore: error: amplifier nodes still moving at decision $&d, $&worst of the limit"
    quit 1
  end

* BISECTION STEP
* The sign of v(sa_t) - v(sa_c) gives the decision, as in the offset bench.
  let k = 1
  while k <= copies
    set kk = "$&k"
    let i = k - 1
    let dv = (lo_a[i] + hi_a[i])/2
    let high = {$transient}.v(xoffset_a{$kk}.sa_t)[last] - {$transient}.v(xoffset_a{$kk}.sa_c)[last]
    if high > 0
      let hi_a[i] = dv
    else
      let lo_a[i] = dv
    end
    let dv = (lo_b[i] + hi_b[i])/2
    let high = {$transient}.v(xoffset_b{$kk}.sa_t)[last] - {$transient}.v(xoffset_b{$kk}.sa_c)[last]
    if high > 0
      let hi_b[i] = dv
    else
      let lo_b[i] = dv
    end
    let dv = (lo_a[i] + hi_a[i])/2
    let v_t = vdd_cs - 0.06 + dv/2
    let v_c = vdd_cs - 0.06 - dv/2
    alter vbit_t_a{$kk} dc = $&v_t
    alter vbit_c_a{$kk} dc = $&v_c
    let dv = (lo_b[i] + hi_b[i])/2
    let v_t = vdd_cs - 0.06 + dv/2
    let v_c = vdd_cs - 0.06 - dv/2
    alter vbit_t_b{$kk} dc = $&v_t
    alter vbit_c_b{$kk} dc = $&v_c
    let k = k + 1
  end

* CELL READ CURRENT
* Taken at the operating point of transient 1.
  if d eq 1
    let k = 1
    while k <= copies
      set kk = "$&k"
      let i = k - 1
      let q = vdd_cs
      let q = {$transient}.v(xc{$kk}.q)[0]
      if q >= vdd_cs/4
        echo "zscore: error: cell $kk holds q at $&q V, not below vdd/4"
        quit 1
      end
      let ia_a[i] = -{$transient}.i(va_bl{$kk})[0]
      let ia_b[i] = -{$transient}.i(vb_bl{$kk})[0]
      let k = k + 1
    end
  end

* SENSING WINDOW
* From the replica wordline at vdd/2 rising to SAE at vdd/2 rising
  if closing
    if d eq decisions
      set port = b
    else
      set port = a
    end
    setplot $transient
    let count = {$results}.copies
    let half = vdd_cs/2
    let missing = 0
    let sensing = vector(count)
    let k = 1
    while k <= count
      set kk = "$&k"
      let i = k - 1
      let rwl_cross = -1
      let sae_cross = -1
      meas tran rwl_cross when v(xwin{$kk}.{$port}_rwl)=$&half rise=1 > /dev/null
      meas tran sae_cross when v(xwin{$kk}.sae_{$port})=$&half rise=1 > /dev/null
      if rwl_cross < 0
        echo "zscore: error: replica wordline of port $port, copy $kk, never crosses vdd/2"
        let missing = missing + 1
      end
      if sae_cross < 0
        echo "zscore: error: SAE of port $port, copy $kk, never crosses vdd/2"
        let missing = missing + 1
      end
      let sensing[i] = sae_cross - rwl_cross
      let k = k + 1
    end
    if missing > 0
      quit 1
    end
    setplot $results
    if d eq decisions
      let t_b = {$transient}.sensing
    else
      let t_a = {$transient}.sensing
    end
  end
  let d = d + 1
end

* OFFSETS
* vos is the differential v(bit_t) - v(bit_c) at which the amplifier turns,
* positive when sa_t needs the higher voltage. A bound that never moved
* means that the offset may lie outside the range.
setplot $results
let vos_a = (lo_a + hi_a)/2
let vos_b = (lo_b + hi_b)/2
let outside = 0
let k = 1
while k <= copies
  set kk = "$&k"
  let i = k - 1
  if (lo_a[i] <= -range) | (hi_a[i] >= range)
    echo "zscore: error: offset of port A, copy $kk, outside +-$&range V"
    let outside = outside + 1
  end
  if (lo_b[i] <= -range) | (hi_b[i] >= range)
    echo "zscore: error: offset of port B, copy $kk, outside +-$&range V"
    let outside = outside + 1
  end
  let k = k + 1
end
if outside > 0
  quit 1
end

* MONTE CARLO FILE
echo "squent-zscore-mc 1" > zscore_mc.txt
echo "cbl_f $&cbl_cs" >> zscore_mc.txt
echo "copies $&copies" >> zscore_mc.txt
let k = 1
while k <= copies
  set kk = "$&k"
  let i = k - 1
  let f1 = ia_a[i]
  let f2 = ia_b[i]
  let f3 = t_a[i]
  let f4 = t_b[i]
  let f5 = vos_a[i]
  let f6 = vos_b[i]
  echo "$kk $&f1 $&f2 $&f3 $&f4 $&f5 $&f6" >> zscore_mc.txt
  let k = k + 1
end

* FIGURES
let scale = sqrt(copies/(copies - 1))
let ia_a_mean_ua = mean(ia_a)*1e6
let ia_a_sigma_ua = sqrt(mean((ia_a - mean(ia_a))^2))*scale*1e6
let ia_b_mean_ua = mean(ia_b)*1e6
let ia_b_sigma_ua = sqrt(mean((ia_b - mean(ia_b))^2))*scale*1e6
let t_a_mean_ps = mean(t_a)*1e12
let t_a_sigma_ps = sqrt(mean((t_a - mean(t_a))^2))*scale*1e12
let t_b_mean_ps = mean(t_b)*1e12
let t_b_sigma_ps = sqrt(mean((t_b - mean(t_b))^2))*scale*1e12
let vos_a_mean_mv = mean(vos_a)*1e3
let vos_a_sigma_mv = sqrt(mean((vos_a - mean(vos_a))^2))*scale*1e3
let vos_b_mean_mv = mean(vos_b)*1e3
let vos_b_sigma_mv = sqrt(mean((vos_b - mean(vos_b))^2))*scale*1e3
let cbl_ff = cbl_cs*1e15
echo "copies = $&copies"
echo "settle_worst = $&settle_error"
echo "cbl_ff = $&cbl_ff"
echo "ia_a_mean_ua = $&ia_a_mean_ua"
echo "ia_a_sigma_ua = $&ia_a_sigma_ua"
echo "ia_b_mean_ua = $&ia_b_mean_ua"
echo "ia_b_sigma_ua = $&ia_b_sigma_ua"
echo "t_a_mean_ps = $&t_a_mean_ps"
echo "t_a_sigma_ps = $&t_a_sigma_ps"
echo "t_b_mean_ps = $&t_b_mean_ps"
echo "t_b_sigma_ps = $&t_b_sigma_ps"
echo "vos_a_mean_mv = $&vos_a_mean_mv"
echo "vos_a_sigma_mv = $&vos_a_sigma_mv"
echo "vos_b_mean_mv = $&vos_b_mean_mv"
echo "vos_b_sigma_mv = $&vos_b_sigma_mv"
.endc
.end
