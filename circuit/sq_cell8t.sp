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
* wordlines high is 11.7 sigma at ff_hot, the weakest corner.
xpd_t  q  qb vss vss sg13_lv_nmos w=0.90u l=0.13u
xpd_c  qb q  vss vss sg13_lv_nmos w=0.90u l=0.13u

* PORT A ACCESS
* The read current spread sets read_z below 0.9 V. 0.40/0.20 um has 13.8 mV
* of threshold sigma against 19.8 mV at 0.30/0.13 um, and it reads more, not
* less: 8.3 against 5.4 uA at ss, 0.75 V, -40 C in the zscore bench.
xa_t   a_bl  a_wl q  vss sg13_lv_nmos w=0.40u l=0.20u
xa_c   a_blb a_wl qb vss sg13_lv_nmos w=0.40u l=0.20u

* PORT B ACCESS
xb_t   b_bl  b_wl q  vss sg13_lv_nmos w=0.40u l=0.20u
xb_c   b_blb b_wl qb vss sg13_lv_nmos w=0.40u l=0.20u
.ends sq_cell8t
