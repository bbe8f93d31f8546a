* Squent column mux, one column of one port
.subckt sq_colmux bl blb sa_t sa_c read_b write_bl write_blb write vdd vss

* READ PASS
* Also the sense amplifier's isolation. 1 um keeps the pass resistance
* (about 3 kohm at 0.9 V) small against the bitline, so the amplifier node
* follows the line within a few tens of ps.
xread_t  bl  read_b sa_t vdd sg13_lv_pmos w=1.00u l=0.13u
xread_c  blb read_b sa_c vdd sg13_lv_pmos w=1.00u l=0.13u

* WRITE PASS
* In series with the driver's NAND stack. 1 um pulls a 30 fF line below the
* cell's trip point well inside the shortest wordline pulse.
xwrite_t bl  write write_bl  vss sg13_lv_nmos w=1.00u l=0.13u
xwrite_c blb write write_blb vss sg13_lv_nmos w=1.00u l=0.13u
.ends sq_colmux
