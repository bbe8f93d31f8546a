* Squent 2-to-4 predecoder with wordline enable
.subckt sq_predec a0 a0_b a1 a1_b enable p0_b p1_b p2_b p3_b vdd vss

* Each NAND3 is sized as the kit's sg13g2_nand3_1, so the replica wordline,
* whose path starts in that kit cell, sees the same delay as a row.
* Enable is the input nearest the output: it arrives last.

* OUTPUT 0
xp0_pa p0_b a0_b   vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp0_pb p0_b a1_b   vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp0_pe p0_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp0_ne p0_b enable p0_m1 vss sg13_lv_nmos w=0.74u l=0.13u
xp0_na p0_m1 a0_b  p0_m2 vss sg13_lv_nmos w=0.74u l=0.13u
xp0_nb p0_m2 a1_b  vss   vss sg13_lv_nmos w=0.74u l=0.13u

* OUTPUT 1
xp1_pa p1_b a0     vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp1_pb p1_b a1_b   vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp1_pe p1_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp1_ne p1_b enable p1_m1 vss sg13_lv_nmos w=0.74u l=0.13u
xp1_na p1_m1 a0    p1_m2 vss sg13_lv_nmos w=0.74u l=0.13u
xp1_nb p1_m2 a1_b  vss   vss sg13_lv_nmos w=0.74u l=0.13u

* OUTPUT 2
xp2_pa p2_b a0_b   vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp2_pb p2_b a1     vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp2_pe p2_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp2_ne p2_b enable p2_m1 vss sg13_lv_nmos w=0.74u l=0.13u
xp2_na p2_m1 a0_b  p2_m2 vss sg13_lv_nmos w=0.74u l=0.13u
xp2_nb p2_m2 a1    vss   vss sg13_lv_nmos w=0.74u l=0.13u

* OUTPUT 3
xp3_pa p3_b a0     vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp3_pb p3_b a1     vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp3_pe p3_b enable vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xp3_ne p3_b enable p3_m1 vss sg13_lv_nmos w=0.74u l=0.13u
xp3_na p3_m1 a0    p3_m2 vss sg13_lv_nmos w=0.74u l=0.13u
xp3_nb p3_m2 a1    vss   vss sg13_lv_nmos w=0.74u l=0.13u
.ends sq_predec
