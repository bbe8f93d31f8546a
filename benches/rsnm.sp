Read static noise margin of sq_cell8t, both wordlines high
.lib cornerMOSlv.lib mos_tt
.include ../circuit/sq_cell8t.sp
.param vdd=1.2
.csparam top={vdd}

* READ CONDITION
vsupply vdd 0 {vdd}
vwordline wordline 0 {vdd}
vbitline bitline 0 {vdd}
xc bitline bitline bitline bitline wordline wordline vdd 0 sq_cell8t

* NODE FORCING
* ngspice cannot remove a source inside a run, so each node is forced
* through its own resistor, which the control block alters between 1 mohm
* (forcing) and 1 Tohm (open). One cell keeps one mismatch draw for both
* curves. The open path leaks at most 1.3 pA.
vforce_q force_q 0 0
rforce_q force_q xc.q 1m
vforce_qb force_qb 0 0
rforce_qb force_qb xc.qb 1e12

.control
set num_threads=1
save v(xc.q) v(xc.qb) v(vdd)

* CURVE ONE, Q FORCED
dc vforce_q 0 $&top 0.005
set first = $curplot

* CURVE TWO, QB FORCED
alter rforce_q = 1e12
alter rforce_qb = 1m
dc vforce_qb 0 $&top 0.005

* CURVE FILE
let forced_q = {$first}.v(xc.q)
let response_qb = {$first}.v(xc.qb)
let forced_qb = v(xc.qb)
let response_q = v(xc.q)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata rsnm_curves.txt forced_q response_qb forced_qb response_q supply
.endc
.end
