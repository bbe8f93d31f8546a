.subckt sq_sense sa_t sa_c sae sa_precharge_b vdd vss

* LATCH
* 2 um2 of gate gives a pair sigma of 3.9 mV from threshold mismatch alone.
* L = 0.5 um keeps the length spread at 0.4% of the current factor, and four
* fingers keep the drain junction on each node small.
xn_t   sa_t sa_c tail vss sg13_lv_nmos w=4.0u l=0.5u ng=4
xn_c   sa_c sa_t tail vss sg13_lv_nmos w=4.0u l=0.5u ng=4
* Off while the nodes sit at vdd, so their mismatch enters only after the
* pair has amplified. 1.5 um holds the winning node above the DOUT NAND
* threshold while the loser falls.
xp_t   sa_t sa_c vdd vdd sg13_lv_pmos w=1.5u l=0.2u
xp_c   sa_c sa_t vdd vdd sg13_lv_pmos w=1.5u l=0.2u

* TAIL
* Weaker than the pair, so the pair decides before it reaches full overdrive.
* Resolves 100 mV in about 0.3 ns at ss 0.9 V.
xtail  tail sae vss vss sg13_lv_nmos w=0.7u l=0.13u

* PRECHARGE AND EQUALIZE
* Small drains on the nodes. Restores a node from vss in about 0.2 ns at ss.
xpre_t sa_t sa_precharge_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_c sa_c sa_precharge_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xeq    sa_t sa_precharge_b sa_c vdd sg13_lv_pmos w=0.5u l=0.13u
.ends sq_sense
