* Squent write driver, one bit of one port
.subckt sq_wdrv data enable write_bl write_blb vdd vss

* DATA INVERTER
* Drives only two NAND inputs, so near minimum with a 1.5 P/N ratio.
xinv_p  data_b data vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xinv_n  data_b data vss vss sg13_lv_nmos w=0.40u l=0.13u

* TRUE LINE
* write_bl falls for a 0. Both lines rest high while enable is low, so an
* open write pass can only pull a bitline up.
* The stack is 2 um per device, so the pair sinks about twice the write
* pass current and the pass device sets the pull-down. The PMOS only holds
* the line high while enable is low, so 0.8 um is enough.
xbl_p1  write_bl data_b vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xbl_p2  write_bl enable vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xbl_n1  write_bl data_b bl_mid vss sg13_lv_nmos w=2.00u l=0.13u
xbl_n2  bl_mid   enable vss    vss sg13_lv_nmos w=2.00u l=0.13u

* COMPLEMENT LINE
xblb_p1 write_blb data   vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xblb_p2 write_blb enable vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xblb_n1 write_blb data   blb_mid vss sg13_lv_nmos w=2.00u l=0.13u
xblb_n2 blb_mid   enable vss     vss sg13_lv_nmos w=2.00u l=0.13u
.ends sq_wdrv
