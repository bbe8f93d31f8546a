* Test control block: SAE from an inverter pair on the isolation line
.subckt test_ctrl select0 select1 read_mode rbl wl_enable replica_select_b read_b0 read_b1 sae vdd vss

* REPLICA WORDLINE
xrep_nand replica_select_b wl_enable vdd vdd vdd vss sg13g2_nand3_1

* REPLICA TRIP
xtrip     trip rbl vdd vss sg13g2_inv_1
xtrip_b   trip_b trip vdd vss sg13g2_inv_1

* ISOLATION
xrd0      read_on0 select0 read_mode trip_b vdd vss sg13g2_and3_2
xrd1      read_on1 select1 read_mode trip_b vdd vss sg13g2_and3_2
xrd0_drv  read_b0 read_on0 vdd vss sg13g2_inv_4
xrd1_drv  read_b1 read_on1 vdd vss sg13g2_inv_4

* SENSE ENABLE
* From the far end of the isolation line
xsae_inv  sae_b read_b0 vdd vss sg13g2_inv_2
xsae_drv  sae sae_b vdd vss sg13g2_inv_8

* DOUT LATCHES
xq0   q0 sa_c0 qb0 vdd vss sg13g2_nand2_1
.ends test_ctrl
