* Squent replica column
.subckt sq_repcol a_rbl b_rbl a_rwl b_rwl vdd vss

* N = 5 CELLS ON
* Five cells pull each replica bitline, so it trips after about a fifth of
* the bitline swing a read cell makes. Both ports' access devices share
* each cell's pull-down, as in a row read on both ports. Six gave 185 mV at
* SAE at ss_cold on the redrawn array with 0.40/0.20 um access devices, and
* five cells kick the replica bitline beyond the rails less when their
* wordline moves (doc/notes/replica-size.md).
xon0  a_rbl b_rbl a_rwl b_rwl vdd vss sq_cellrep
xon1  a_rbl b_rbl a_rwl b_rwl vdd vss sq_cellrep
xon2  a_rbl b_rbl a_rwl b_rwl vdd vss sq_cellrep
xon3  a_rbl b_rbl a_rwl b_rwl vdd vss sq_cellrep
xon4  a_rbl b_rbl a_rwl b_rwl vdd vss sq_cellrep

* 11 CELLS OFF
* Gates on vss. They hold 0 toward the replica bitline and leak onto it,
* as the 15 unselected cells of a column leak onto a read bitline.
xoff0 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff1 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff2 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff3 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff4 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff5 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff6 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff7 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff8 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff9 a_rbl b_rbl vss vss vdd vss sq_cellrep
xoff10 a_rbl b_rbl vss vss vdd vss sq_cellrep

* WORDLINE LOAD
* A row wordline carries 32 access gates, the replica wordline 10. One
* gate of the other 22 (22 x 0.48 um at 0.13 um) makes the replica
* wordline as slow as a row's.
xload_a vss a_rwl vss vss sg13_lv_nmos w=10.56u l=0.13u
xload_b vss b_rwl vss vss sg13_lv_nmos w=10.56u l=0.13u
.ends sq_repcol
