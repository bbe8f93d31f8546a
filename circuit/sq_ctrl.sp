* Squent port control, kit standard cells only
.subckt sq_ctrl clk en we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7
+ row_a0 row_a0_b row_a1 row_a1_b row_b0 row_b0_b row_b1 row_b1_b
+ wl_enable replica_select_b rbl
+ read_b0 read_b1 write0 write1 write_enable
+ data0 data1 data2 data3 data4 data5 data6 data7
+ precharge_b sa_precharge_b sae rwl
+ sa_t0 sa_t1 sa_t2 sa_t3 sa_t4 sa_t5 sa_t6 sa_t7
+ sa_c0 sa_c1 sa_c2 sa_c3 sa_c4 sa_c5 sa_c6 sa_c7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* ADDRESS AND MODE REGISTERS
* Registers load on every rising edge. Nothing downstream acts unless busy
* is set, so an idle cycle only reloads them.
xreg_sel  select1 select0 clk addr0 vdd vdd vss sg13g2_dfrbp_1
xreg_a1   row_a0 row_a0_b clk addr1 vdd vdd vss sg13g2_dfrbp_1
xreg_a2   row_a1 row_a1_b clk addr2 vdd vdd vss sg13g2_dfrbp_1
xreg_a3   row_b0 row_b0_b clk addr3 vdd vdd vss sg13g2_dfrbp_1
xreg_a4   row_b1 row_b1_b clk addr4 vdd vdd vss sg13g2_dfrbp_1
xreg_we   write_mode read_mode clk we vdd vdd vss sg13g2_dfrbp_1

* DATA REGISTERS
xreg_d0   data0 clk din0 vdd vdd vss sg13g2_dfrbpq_1
xreg_d1   data1 clk din1 vdd vdd vss sg13g2_dfrbpq_1
xreg_d2   data2 clk din2 vdd vdd vss sg13g2_dfrbpq_1
xreg_d3   data3 clk din3 vdd vdd vss sg13g2_dfrbpq_1
xreg_d4   data4 clk din4 vdd vdd vss sg13g2_dfrbpq_1
xreg_d5   data5 clk din5 vdd vdd vss sg13g2_dfrbpq_1
xreg_d6   data6 clk din6 vdd vdd vss sg13g2_dfrbpq_1
xreg_d7   data7 clk din7 vdd vdd vss sg13g2_dfrbpq_1

* BUSY AND WORDLINE ENABLE
* Busy is held in reset while the replica has tripped, and released only
* once the replica bitline is precharged again. A read resets it at the
* trip. A write waits two delay cells longer, because the replica time
* alone held the wordline for only 3.5 flip times of the cell at sf, 0.9 V,
* -40 C, and for fewer than 3 in 11 of 50 mismatch samples there.
xtrip_mid trip_mid trip vdd vss sg13g2_dlygate4sd3_1
xtrip_late trip_late trip_mid vdd vss sg13g2_dlygate4sd3_1
xreset    busy_reset_b read_mode trip_late trip vdd vss sg13g2_o21ai_1
xbusy     busy clk en busy_reset_b vdd vss sg13g2_dfrbpq_1

* REGISTERS SETTLED
* A dummy of the address and mode registers opens the wordline enable, so
* the enable waits for the registers at every corner instead of a fixed
* delay. Same flop, and its Q, the later of the flop's two outputs, carries
* at least the load of the most loaded Q line (write_mode, 4.4 um of gate):
* the enable NAND and one AND3 input, 5.2 um. Its D is the access enable
* rather than a tie high, because a flop loaded in an idle cycle would stay
* set and let the next access open on busy alone. Busy resets it.
xready    ready ready_b clk en busy_reset_b vdd vss sg13g2_dfrbp_1
xready_l  ready_load ready vdd vdd vdd vss sg13g2_and3_2
* 16.7 um of NAND3 enable gates in the predecoders and the replica
xenable_b wl_enable_b busy ready vdd vss sg13g2_nand2_2
xenable   wl_enable wl_enable_b vdd vss sg13g2_inv_4

* REPLICA WORDLINE
* Same kit NAND3 as the predecoder's, enable on the top input, so the
* replica wordline leaves at the same time as a row's.
xrep_nand replica_select_b wl_enable vdd vdd vdd vss sg13g2_nand3_1

* REPLICA TRIP
xtrip     trip rbl vdd vss sg13g2_inv_1
xtrip_b   trip_b trip vdd vss sg13g2_inv_1

* ISOLATION
* The read pass of the selected half is on only in a read, until the trip.
* In a write both halves stay isolated, so write data never reaches the
* amplifier or DOUT.
xrd0      read_on0 select0 read_mode trip_b vdd vss sg13g2_and3_2
xrd1      read_on1 select1 read_mode trip_b vdd vss sg13g2_and3_2
xrd0_drv  read_b0 read_on0 vdd vss sg13g2_inv_4
xrd1_drv  read_b1 read_on1 vdd vss sg13g2_inv_4

* SENSE ENABLE
* One gate and one inverter from the far end of the isolation lines. The
* a22oi waits on the selected line alone, since the allow input of the
* other half is low. Each branch is a two-high NMOS stack, whose threshold
* lies above half supply, and with the inverter's delay the line is past
* VDD - |V_tp|, where the read pass is off, before SAE reaches the tails'
* V_tn. The allow inputs, set by the trip in a read only, arrive two gates
* ahead of the line and keep SAE low in writes and while the select
* register changes. Each line drives the device at the top of its stack
* (A1 and B2).
xsae_allow0 sae_allow0 select0 read_mode trip vdd vss sg13g2_and3_1
xsae_allow1 sae_allow1 select1 read_mode trip vdd vss sg13g2_and3_1
xsae_gate sae_b read_b0 sae_allow0 sae_allow1 read_b1 vdd vss sg13g2_a22oi_1
* Eight tails of 0.7 um and the wire across the columns, about 20 fF. An
* inv_4 or inv_8 loads the first gate more than it speeds SAE, and both
* were slower than the inv_2 at ss_cold.
xsae_drv  sae sae_b vdd vss sg13g2_inv_2

* AMPLIFIER PRECHARGE
* Off from busy until the trip clears, so it bridges the gap between busy
* reset and SAE. On through every write.
xsap_gate sa_precharge_on busy trip read_mode vdd vss sg13g2_o21ai_1
xsap_drv  sa_precharge_b sa_precharge_on vdd vss sg13g2_inv_4

* BITLINE PRECHARGE
* Waits for the replica wordline, a copy of the slowest row, to fall.
xpre_gate precharge_off busy rwl vdd vss sg13g2_or2_1
xpre_drv  precharge_b precharge_off vdd vss sg13g2_buf_8

* WRITE
xwr_and   write_pulse wl_enable write_mode vdd vss sg13g2_and2_1
xwr_drv   write_enable write_pulse vdd vss sg13g2_buf_4
xwr0      write0 wl_enable write_mode select0 vdd vss sg13g2_and3_2
xwr1      write1 wl_enable write_mode select1 vdd vss sg13g2_and3_2

* DOUT LATCHES
* DOUT is the latch node itself, the output of an a21oi. A falling sa_c
* raises it through the PMOS stack of A1. A falling sa_t lowers it through
* its inverter and the single NMOS of B1, without waiting for the other
* half of the latch. The inverter of DOUT holds it while both nodes are
* high. The _2 size doubles the series PMOS stack that sets a rising bit.
* The input of A1 looks different with A2 high or low, so a latch seen
* from one node only gave the amplifier an offset that followed the stored
* bit, -24 mV at tt and -37 mV at ff_hot with A2 low. Each node therefore
* carries a mirror of the other node's gates with the same A2, and sa_t and
* sa_c see the same load in every state and through every edge.
* The inverters are inv_1, since each drives one B1 input, and with the
* mirror every node carries 5.6 um of gate against 3.7 um without it.
xfall0 fall0 sa_t0 vdd vss sg13g2_inv_1
xq0   dout0 sa_c0 qb0 fall0 vdd vss sg13g2_a21oi_2
xqb0  qb0 dout0 vdd vss sg13g2_inv_1
xmirror_fall0 mirror_fall0 sa_c0 vdd vss sg13g2_inv_1
xmirror_q0 mirror_q0 sa_t0 qb0 mirror_fall0 vdd vss sg13g2_a21oi_2
xfall1 fall1 sa_t1 vdd vss sg13g2_inv_1
xq1   dout1 sa_c1 qb1 fall1 vdd vss sg13g2_a21oi_2
xqb1  qb1 dout1 vdd vss sg13g2_inv_1
xmirror_fall1 mirror_fall1 sa_c1 vdd vss sg13g2_inv_1
xmirror_q1 mirror_q1 sa_t1 qb1 mirror_fall1 vdd vss sg13g2_a21oi_2
xfall2 fall2 sa_t2 vdd vss sg13g2_inv_1
xq2   dout2 sa_c2 qb2 fall2 vdd vss sg13g2_a21oi_2
xqb2  qb2 dout2 vdd vss sg13g2_inv_1
xmirror_fall2 mirror_fall2 sa_c2 vdd vss sg13g2_inv_1
xmirror_q2 mirror_q2 sa_t2 qb2 mirror_fall2 vdd vss sg13g2_a21oi_2
xfall3 fall3 sa_t3 vdd vss sg13g2_inv_1
xq3   dout3 sa_c3 qb3 fall3 vdd vss sg13g2_a21oi_2
xqb3  qb3 dout3 vdd vss sg13g2_inv_1
xmirror_fall3 mirror_fall3 sa_c3 vdd vss sg13g2_inv_1
xmirror_q3 mirror_q3 sa_t3 qb3 mirror_fall3 vdd vss sg13g2_a21oi_2
xfall4 fall4 sa_t4 vdd vss sg13g2_inv_1
xq4   dout4 sa_c4 qb4 fall4 vdd vss sg13g2_a21oi_2
xqb4  qb4 dout4 vdd vss sg13g2_inv_1
xmirror_fall4 mirror_fall4 sa_c4 vdd vss sg13g2_inv_1
xmirror_q4 mirror_q4 sa_t4 qb4 mirror_fall4 vdd vss sg13g2_a21oi_2
xfall5 fall5 sa_t5 vdd vss sg13g2_inv_1
xq5   dout5 sa_c5 qb5 fall5 vdd vss sg13g2_a21oi_2
xqb5  qb5 dout5 vdd vss sg13g2_inv_1
xmirror_fall5 mirror_fall5 sa_c5 vdd vss sg13g2_inv_1
xmirror_q5 mirror_q5 sa_t5 qb5 mirror_fall5 vdd vss sg13g2_a21oi_2
xfall6 fall6 sa_t6 vdd vss sg13g2_inv_1
xq6   dout6 sa_c6 qb6 fall6 vdd vss sg13g2_a21oi_2
xqb6  qb6 dout6 vdd vss sg13g2_inv_1
xmirror_fall6 mirror_fall6 sa_c6 vdd vss sg13g2_inv_1
xmirror_q6 mirror_q6 sa_t6 qb6 mirror_fall6 vdd vss sg13g2_a21oi_2
xfall7 fall7 sa_t7 vdd vss sg13g2_inv_1
xq7   dout7 sa_c7 qb7 fall7 vdd vss sg13g2_a21oi_2
xqb7  qb7 dout7 vdd vss sg13g2_inv_1
xmirror_fall7 mirror_fall7 sa_c7 vdd vss sg13g2_inv_1
xmirror_q7 mirror_q7 sa_t7 qb7 mirror_fall7 vdd vss sg13g2_a21oi_2
.ends sq_ctrl
