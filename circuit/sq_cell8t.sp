* Squent 8T dual-port bitcell
.subckt sq_cell8t a_bl a_blb b_bl b_blb a_wl b_wl vdd vss

* STORAGE PAIR
* Pull-up at minimum width and 0.20 um long so that either port can write
* against it at 5 sigma (sf, 0.9 V, -40 C) while the other port reads the
* row. At 0.13 um that write failed the overlap rule (doc/notes/crossings.md).
xpu_t  q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpu_c  qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.20u
* Pull-down carries both ports' read current when a row is read on both
* ports, so it is sized against two access devices. RSNM with both
* wordlines high is 10.8 sigma at ff_hot, the weakest corner. Its leakage
* at ff_hot is most of the array's standby current, so it is no wider.
xpd_t  q  qb vss vss sg13_lv_nmos w=1.25u l=0.13u
xpd_c  qb q  vss vss sg13_lv_nmos w=1.25u l=0.13u

* PORT A ACCESS
* The read current spread sets read_z below 0.9 V, and a larger gate area
* lowers it. The width buys that area, since the kit's NMOS leaks least at
* 0.13 um: at 0.20 um the array drew 6.9 uA in standby at ff_hot against
* the 5 uA bound.
xa_t   a_bl  a_wl q  vss sg13_lv_nmos w=0.48u l=0.13u
xa_c   a_blb a_wl qb vss sg13_lv_nmos w=0.48u l=0.13u

* PORT B ACCESS
xb_t   b_bl  b_wl q  vss sg13_lv_nmos w=0.48u l=0.13u
xb_c   b_blb b_wl qb vss sg13_lv_nmos w=0.48u l=0.13u
.ends sq_cell8t
