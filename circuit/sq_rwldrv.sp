* Squent replica wordline driver
.subckt sq_rwldrv select_a_b select_b_b wl vdd vss

* ROW NOR2, BUFFER AND DRIVER
* The devices of sq_wldrv, so that the replica wordline rises as a row's.
xnor_pa nor_m  select_a_b vdd   vdd sg13_lv_pmos w=1.12u l=0.13u
xnor_pb row    select_b_b nor_m vdd sg13_lv_pmos w=1.12u l=0.13u
xnor_na row    select_a_b vss   vss sg13_lv_nmos w=0.42u l=0.13u
xnor_nb row    select_b_b vss   vss sg13_lv_nmos w=0.42u l=0.13u
xbuf_p  row_b  row vdd vdd sg13_lv_pmos w=2.60u l=0.13u
xbuf_n  row_b  row vss vss sg13_lv_nmos w=1.30u l=0.13u
xdrv_p  wl     row_b vdd vdd sg13_lv_pmos w=8.00u l=0.13u ng=2
xdrv_n  wl     row_b fall vss sg13_lv_nmos w=3.00u l=0.13u

* FALL LIMITER
* Five access devices switch onto the replica bitline, and with the plain
* driver's fall of under 0.1 ns at ff_cold they kicked it about 70 mV below
* ground after it had discharged (doc/notes/replica-excursion.md). 0.30/0.30
* um stretches the fall to 0.65 ns at ff_cold and 2.25 ns at ss_hot, so the
* cells, still on, sink most of the kick. Bitline precharge, and with it the
* release of busy, waits for this fall, and later is the safe side for it.
* The limiter's gate is on vdd, so the fall slows further as the supply
* falls below 0.9 V.
xlimit  fall   vdd   vss   vss sg13_lv_nmos w=0.30u l=0.30u
.ends sq_rwldrv
