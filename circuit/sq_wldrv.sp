* Squent row NOR2 and wordline driver
.subckt sq_wldrv select_a_b select_b_b wl vdd vss

* ROW NOR2
* Drives only the first inverter, so it is kept near the kit's nor2_1.
xnor_pa nor_m  select_a_b vdd   vdd sg13_lv_pmos w=1.12u l=0.13u
xnor_pb row    select_b_b nor_m vdd sg13_lv_pmos w=1.12u l=0.13u
xnor_na row    select_a_b vss   vss sg13_lv_nmos w=0.42u l=0.13u
xnor_nb row    select_b_b vss   vss sg13_lv_nmos w=0.42u l=0.13u

* BUFFER
* Sized at a third of the driver so that row_b falls in about the
* wordline's own rise time.
xbuf_p  row_b  row vdd vdd sg13_lv_pmos w=2.60u l=0.13u
xbuf_n  row_b  row vss vss sg13_lv_nmos w=1.30u l=0.13u

* DRIVER
* The extracted row is 5 fF of wire to ground and 9.4 fF to the other
* port's wordline beside it, with 32 access gates and the driver's own
* drain, near 35 fF. 8 um of PMOS in two fingers gives a 10-90% rise of
* 138 ps at 0.9 V, ss, -40 C with the other port's wordline high, inside
* the 150 ps budget. 6 um gave 158 ps there. The NMOS closes the row about
* as fast as it opens.
xdrv_p  wl     row_b vdd vdd sg13_lv_pmos w=8.00u l=0.13u ng=2
xdrv_n  wl     row_b vss vss sg13_lv_nmos w=3.00u l=0.13u
.ends sq_wldrv
