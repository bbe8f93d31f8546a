* The pair calls a cell that no netlist defines
.subckt sq_pair a b vdd vss
xinv_a b a vdd vss test_inv
xinv_b a b vdd vss test_nand
.ends sq_pair
.subckt test_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends
