* Test netlist for the nominal copies
.subckt sq_pair a b vdd vss
* inverter pair
xinv_a b a vdd vss test_inv
xinv_b a b vdd vss test_inv
.ends sq_pair
.subckt test_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
xp y a vdd vdd sg13_lv_pmos
+ w=1.12u l=0.13u mm_ok=1
.ends
.subckt test_unused y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends
