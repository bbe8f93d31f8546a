.subckt sq_sense sa_t sa_c sae sa_precharge_b vdd vss

* LATCH
* 2 um2 of gate gives a pair sigma of 3.9 mV from threshold mismatch alone.
* L = 0.5 um keeps the length spread at 0.4% of the current factor. A longer
* pair resolves more slowly, so the PMOS pair then sets more of the offset.
xn_t   sa_t sa_c tail vss sg13_lv_nmos w=4.0u l=0.5u ng=4
xn_c   sa_c sa_t tail vss sg13_lv_nmos w=4.0u l=0.5u ng=4
* 1.5 um holds the winning node above the DOUT NAND threshold while the
* loser falls. A larger or longer pair added capacitance or deepened that
* dip without lowering the offset.
xp_t   sa_t sa_c vdd vdd sg13_lv_pmos w=1.5u l=0.2u
xp_c   sa_c sa_t vdd vdd sg13_lv_pmos w=1.5u l=0.2u

* TAIL
* Trades resolve time against the dip of the winning node. It hardly moves
* the offset, since the tail idles near vdd - Vt and the pair decides close
* to threshold whatever the tail width.
xtail  tail sae vss vss sg13_lv_nmos w=0.7u l=0.13u

* PRECHARGE AND EQUALIZE
* Small drains on the nodes. With isolation still off, a node is back at
* 90% of vdd 0.7 ns after the precharge turns on at ss_cold, well inside
* the cycle.
xpre_t sa_t sa_precharge_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_c sa_c sa_precharge_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xeq    sa_t sa_precharge_b sa_c vdd sg13_lv_pmos w=0.5u l=0.13u
.ends sq_sense
