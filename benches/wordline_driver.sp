Wordline rise of sq_wldrv on a full row of sq_cell8t
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../circuit/sq_cell8t.sp
.include ../circuit/sq_predec.sp
.include ../circuit/sq_wldrv.sp
.param vdd=1.2
.option method=gear reltol=1e-3 klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* ENABLE
* PWL with a 100 ps edge through sg13g2_buf_2, then the kit AND2 of sq_ctrl
* that drives the wordline enable into both predecoders
venable enable_src 0 pwl 0 0 0.5n 0 0.6n {vdd} 3.5n {vdd} 3.6n 0
xenable_buffer enable_in enable_src vdd_bench 0 sg13g2_buf_2
xenable wl_enable enable_in vdd vdd 0 sg13g2_and2_2
vrow_low row_low_src 0 0
vrow_high row_high_src 0 {vdd}
xrow_low row_low row_low_src vdd_bench 0 sg13g2_buf_2
xrow_high row_high row_high_src vdd_bench 0 sg13g2_buf_2

* OTHER ENABLE LOADS
* The replica NAND3 and the write gates of sq_ctrl, with mode and select low
xrep_nand replica_select_b wl_enable vdd vdd vdd 0 sg13g2_nand3_1
xwr_and write_pulse wl_enable row_low vdd 0 sg13g2_and2_1
xwr0 write0 wl_enable row_low row_high vdd 0 sg13g2_and3_2
xwr1 write1 wl_enable row_low row_low vdd 0 sg13g2_and3_2

* PREDECODE
xpredec_a row_low row_high row_low row_high wl_enable pa0_b pa1_b pa2_b pa3_b vdd 0 sq_predec
xpredec_b row_low row_high row_low row_high wl_enable pb0_b pb1_b pb2_b pb3_b vdd 0 sq_predec
cw_pa0_b pa0_b 0 12.26f
cw_pb0_b pb0_b 0 12.26f

* ROW 0 AND THE ROWS SHARING ITS PREDECODE LINES
xrow0 pa0_b pb0_b wl0 vdd 0 sq_wldrv
xrow1 pa1_b pb0_b wl1 vdd 0 sq_wldrv
xrow2 pa2_b pb0_b wl2 vdd 0 sq_wldrv
xrow3 pa3_b pb0_b wl3 vdd 0 sq_wldrv
xrow4 pa0_b pb1_b wl4 vdd 0 sq_wldrv
xrow8 pa0_b pb2_b wl8 vdd 0 sq_wldrv
xrow12 pa0_b pb3_b wl12 vdd 0 sq_wldrv

* ROW 0, 16 CELLS ON PRECHARGED BITLINES
* Port B's wordline of the row is held low by its driver. Cells hold a
* checkerboard.
xcell0 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell1 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell2 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell3 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell4 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell5 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell6 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell7 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell8 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell9 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell10 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell11 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell12 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell13 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell14 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
xcell15 vdd vdd vdd vdd wl0 0 vdd 0 sq_cell8t
.ic v(xcell0.q)=0 v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell15.qb)=0

* WIRES
* Row 0 of the extracted sq_array with its stub. Port B's wordline, held
* low by its driver, stands at ground behind the pair coupling.
cw_wl0 wl0 0 5.04f
cp_wl0 wl0 0 9.43f

.control
set num_threads=1
save v(wl0) v(wl_enable) v(vdd)
tran 20p 5n
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let t_low = -1
let t_high = -1
let t_fall_high = -1
let t_fall_low = -1
let t_enable = -1
let t_half = -1
meas tran t_low when v(wl0)=$&low rise=1 > /dev/null
meas tran t_high when v(wl0)=$&high rise=1 > /dev/null
meas tran t_fall_high when v(wl0)=$&high fall=1 > /dev/null
meas tran t_fall_low when v(wl0)=$&low fall=1 > /dev/null
meas tran t_enable when v(wl_enable)=$&half rise=1 > /dev/null
meas tran t_half when v(wl0)=$&half rise=1 > /dev/null
if t_low lt 0 or t_high lt 0 or t_fall_high lt 0 or t_fall_low lt 0 or t_enable lt 0 or t_half lt 0
  echo wordline: an edge is missing
else
  let wl_rise_ps = (t_high - t_low)*1e12
  let wl_fall_ps = (t_fall_low - t_fall_high)*1e12
  let enable_to_wl_ps = (t_half - t_enable)*1e12
  echo wl_rise_ps = $&wl_rise_ps
  echo wl_fall_ps = $&wl_fall_ps
  echo enable_to_wl_ps = $&enable_to_wl_ps
end
.endc
.end
