* Test control block: two DOUT latches and the SAE driver
.subckt test_latch sae_b sae sa_t0 sa_c0 sa_t1 sa_c1 dout0 dout1 vdd vss

* SENSE ENABLE
xsae_drv  sae sae_b vdd vss sg13g2_inv_2

* DOUT LATCHES
xfall0 fall0 sa_t0 vdd vss sg13g2_inv_2
xq0   dout0 sa_c0 qb0 fall0 vdd vss sg13g2_a21oi_2
xqb0  qb0 dout0 vdd vss sg13g2_inv_1
xfall1 fall1 sa_t1 vdd vss sg13g2_inv_2
xq1   dout1 sa_c1 qb1 fall1 vdd vss sg13g2_a21oi_2
xqb1  qb1 dout1 vdd vss sg13g2_inv_1
.ends test_latch
