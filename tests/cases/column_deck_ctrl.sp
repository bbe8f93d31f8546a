* Test control block: a register, the wordline enable and two DOUT latches
.subckt test_ctrl clk en addr0 rbl rwl sa_t0 sa_c0 sa_t1 sa_c1 dout0 dout1 vdd vss

* ADDRESS AND MODE REGISTERS
xreg_sel  select1 select0 clk addr0 vdd vdd vss sg13g2_dfrbp_1

* BUSY AND WORDLINE ENABLE
xbusy     busy clk en busy_reset_b vdd vss sg13g2_dfrbpq_1
xenable   wl_enable busy vdd vss sg13g2_buf_4

* REPLICA TRIP
xtrip     trip rbl vdd vss sg13g2_inv_1

* DOUT LATCHES
xfall0 fall0 sa_t0 vdd vss sg13g2_inv_2
xq0   dout0 sa_c0 qb0 fall0 vdd vss sg13g2_a21oi_2
xqb0  qb0 dout0 vdd vss sg13g2_inv_1
xfall1 fall1 sa_t1 vdd vss sg13g2_inv_2
xq1   dout1 sa_c1 qb1 fall1 vdd vss sg13g2_a21oi_2
xqb1  qb1 dout1 vdd vss sg13g2_inv_1

* BITLINE PRECHARGE
xpre_gate precharge_off busy rwl vdd vss sg13g2_or2_1
.ends test_ctrl
