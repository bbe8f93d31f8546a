* Squent replica cell
.subckt sq_cellrep a_rbl b_rbl a_rwl b_rwl vdd vss

* Same devices as sq_cell8t. The complement node is tied to vdd, so the
* node facing the replica bitlines stays low and both ports' access devices
* discharge through the one pull-down, as in a row read on both ports.

* STORAGE PAIR
xpu_t  q  vdd vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpu_c  vdd q  vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpd_t  q  vdd vss vss sg13_lv_nmos w=1.25u l=0.13u
xpd_c  vdd q  vss vss sg13_lv_nmos w=1.25u l=0.13u

* PORT A ACCESS
xa_t   a_rbl a_rwl q   vss sg13_lv_nmos w=0.48u l=0.13u
* Complement side kept for equal wordline load. Both ends sit on vdd.
xa_c   vdd   a_rwl vdd vss sg13_lv_nmos w=0.48u l=0.13u

* PORT B ACCESS
xb_t   b_rbl b_rwl q   vss sg13_lv_nmos w=0.48u l=0.13u
xb_c   vdd   b_rwl vdd vss sg13_lv_nmos w=0.48u l=0.13u
.ends sq_cellrep
