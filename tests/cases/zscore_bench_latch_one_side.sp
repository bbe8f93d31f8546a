* Test control block: a DOUT latch whose true node drives no gate
.subckt test_latch sa_t0 sa_c0 dout0 vdd vss

* DOUT LATCHES
xq0   dout0 sa_c0 qb0 vss vdd vss sg13g2_a21oi_2
xqb0  qb0 dout0 vdd vss sg13g2_inv_1
.ends test_latch
