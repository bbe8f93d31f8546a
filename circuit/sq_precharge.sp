* Squent bitline precharge and equalizer
.subckt sq_precharge bl blb precharge_b vdd

* A written line at 0 V must be back within 10 mV of vdd in 3 ns at
* 0.9 V, -40 C on about 30 fF. 0.8 um gives an on-resistance near 6 kohm
* there, so four time constants fit with room.
xpre_t  bl  precharge_b vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xpre_c  blb precharge_b vdd vdd sg13_lv_pmos w=0.80u l=0.13u
* Equalizer half the width. It only shares charge between the pair.
xequal  bl  precharge_b blb vdd sg13_lv_pmos w=0.40u l=0.13u
.ends sq_precharge
