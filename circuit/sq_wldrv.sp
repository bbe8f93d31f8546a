* Squent row NOR2 and wordline driver
.subckt sq_wldrv select_a_b select_b_b wl vdd vss

* ROW NOR2
* Drives only the first inverter, so it is kept near the kit's nor2_1.
xnor_pa nor_m  select_a_b vdd   vdd sg13_lv_pmos w=1.12u l=0.13u
xnor_pb row    select_b_b nor_m vdd sg13_lv_pmos w=1.12u l=0.13u
xnor_na row    select_a_b vss   vss sg13_lv_nmos w=0.42u l=0.13u
xnor_nb row    select_b_b vss   vss sg13_lv_nmos w=0.42u l=0.13u

* BUFFER
xbuf_p  row_b  row vdd vdd sg13_lv_pmos w=1.00u l=0.13u
xbuf_n  row_b  row vss vss sg13_lv_nmos w=0.50u l=0.13u

* DRIVER
* The wordline carries 32 access gates and about 10 fF of wire, some 25 fF.
* 3 um of PMOS gives a 10-90% rise near 100 ps at 0.9 V, -40 C, inside the
* 150 ps budget. The NMOS closes the row fast at the end of the pulse.
xdrv_p  wl     row_b vdd vdd sg13_lv_pmos w=3.00u l=0.13u
xdrv_n  wl     row_b vss vss sg13_lv_nmos w=1.50u l=0.13u
.ends sq_wldrv
