Sense amplifier offset by per-copy bisection
.lib cornerMOSlv.lib mos_tt
.include ../circuit/sq_sense.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param dv1=0 dv2=0 dv3=0 dv4=0 dv5=0 dv6=0 dv7=0 dv8=0
.param dv9=0 dv10=0 dv11=0 dv12=0 dv13=0 dv14=0 dv15=0 dv16=0
.param dv17=0 dv18=0 dv19=0 dv20=0 dv21=0 dv22=0 dv23=0 dv24=0
.param dv25=0 dv26=0 dv27=0 dv28=0 dv29=0 dv30=0 dv31=0 dv32=0
.option method=gear reltol=1e-4

* ONE COPY WITH ITS READ LOAD
* The bitline sources fall from vdd to vdd - 60 mV +/- dv/2 by 0.6 ns and
* settle through 2 kohm long before the pass devices turn off near 1.1 ns.
* Each node drives its DOUT gates as in sq_ctrl: sa_t an inv_1, whose output
* drives B1 of the a21oi_2, and sa_c its A1, with the mirror of both on the
* other node. The inverter that holds DOUT is left out and A2 is held low,
* the state in which the latch without its mirror gave the larger offset.
* A live DOUT latch is left metastable by the operating point, resolves
* during sampling and kicks the nodes, which moved the flip point by about
* 20 mV.
.subckt sense_copy sa_t sa_c sae isolate precharge_b vdd vss dv=0
vsource_t source_t vss pwl(0 {vdd} 0.2n {vdd} 0.6n {vdd-0.06+dv/2})
vsource_c source_c vss pwl(0 {vdd} 0.2n {vdd} 0.6n {vdd-0.06-dv/2})
rsource_t source_t bit_t 2k
rsource_c source_c bit_c 2k
cbit_t bit_t vss 20f
cbit_c bit_c vss 20f
xpass_t sa_t isolate bit_t vdd sg13_lv_pmos w=1.0u l=0.13u
xpass_c sa_c isolate bit_c vdd sg13_lv_pmos w=1.0u l=0.13u
xidle_t sa_t vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xidle_c sa_c vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xfall fall sa_t vdd vss sg13g2_inv_1
xdout dout sa_c vss fall vdd vss sg13g2_a21oi_2
xmirror_fall mirror_fall sa_c vdd vss sg13g2_inv_1
xmirror_dout mirror_dout sa_t vss mirror_fall vdd vss sg13g2_a21oi_2
cwire_t sa_t vss 3f
cwire_c sa_c vss 3f
xsense sa_t sa_c sae precharge_b vdd vss sq_sense
.ends sense_copy

* SUPPLIES
vdd vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}

* CONTROL DRIVERS
* Eight copies share one SAE and one isolation driver, as the eight
* amplifiers of a port do.
vprecharge precharge_in 0 pwl(0 0 0.1n 0 0.2n {vdd})
visolate isolate_in 0 pwl(0 0 1.0n 0 1.1n {vdd})
vsae sae_in 0 pwl(0 0 1.2n 0 1.3n {vdd})
xprecharge precharge_b precharge_in driver_vdd 0 sg13g2_buf_2
xsae1 sae1 sae_in driver_vdd 0 sg13g2_buf_2
xisolate1 isolate1 isolate_in driver_vdd 0 sg13g2_buf_2
xsae2 sae2 sae_in driver_vdd 0 sg13g2_buf_2
xisolate2 isolate2 isolate_in driver_vdd 0 sg13g2_buf_2
xsae3 sae3 sae_in driver_vdd 0 sg13g2_buf_2
xisolate3 isolate3 isolate_in driver_vdd 0 sg13g2_buf_2
xsae4 sae4 sae_in driver_vdd 0 sg13g2_buf_2
xisolate4 isolate4 isolate_in driver_vdd 0 sg13g2_buf_2

* COPIES
x1 sa_t1 sa_c1 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv1}
x2 sa_t2 sa_c2 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv2}
x3 sa_t3 sa_c3 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv3}
x4 sa_t4 sa_c4 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv4}
x5 sa_t5 sa_c5 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv5}
x6 sa_t6 sa_c6 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv6}
x7 sa_t7 sa_c7 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv7}
x8 sa_t8 sa_c8 sae1 isolate1 precharge_b vdd 0 sense_copy dv={dv8}
x9 sa_t9 sa_c9 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv9}
x10 sa_t10 sa_c10 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv10}
x11 sa_t11 sa_c11 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv11}
x12 sa_t12 sa_c12 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv12}
x13 sa_t13 sa_c13 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv13}
x14 sa_t14 sa_c14 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv14}
x15 sa_t15 sa_c15 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv15}
x16 sa_t16 sa_c16 sae2 isolate2 precharge_b vdd 0 sense_copy dv={dv16}
x17 sa_t17 sa_c17 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv17}
x18 sa_t18 sa_c18 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv18}
x19 sa_t19 sa_c19 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv19}
x20 sa_t20 sa_c20 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv20}
x21 sa_t21 sa_c21 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv21}
x22 sa_t22 sa_c22 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv22}
x23 sa_t23 sa_c23 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv23}
x24 sa_t24 sa_c24 sae3 isolate3 precharge_b vdd 0 sense_copy dv={dv24}
x25 sa_t25 sa_c25 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv25}
x26 sa_t26 sa_c26 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv26}
x27 sa_t27 sa_c27 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv27}
x28 sa_t28 sa_c28 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv28}
x29 sa_t29 sa_c29 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv29}
x30 sa_t30 sa_c30 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv30}
x31 sa_t31 sa_c31 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv31}
x32 sa_t32 sa_c32 sae4 isolate4 precharge_b vdd 0 sense_copy dv={dv32}

.control
set num_threads=1
let copies = 32
let k = 1
while k le copies
  save sa_t$&k sa_c$&k
  let k = k + 1
end
save vdd sae1 sae2 sae3 sae4

* BISECTION
* Nine steps from +/- 150 mV leave a step of 0.59 mV, a tenth of the
* smallest sigma. Twelve steps cost a third more for nothing the rows see.
* The decision is taken at the last point, 1.0 to 1.1 ns after SAE. Old
* plots are dropped first, so a run that makes no plot leaves finish at 0.
let lo = vector(copies)*0 - 0.15
let hi = vector(copies)*0 + 0.15
let failed = 0
let iteration = 0
while iteration lt 9
  destroy all
  let mid = (lo + hi)/2
  let k = 1
  while k le copies
    let value = mid[k-1]
    alterparam dv$&k = $&value
    let k = k + 1
  end
  reset
  let finish = 0
  tran 50p 2.4n
  let finish = time[length(time)-1]
  if finish lt 2.399e-9
    let failed = failed + 1
  end
  let k = 1
  while k le copies
    let split = v(sa_t$&k) - v(sa_c$&k)
    if split[length(split)-1] gt 0
      let hi[k-1] = mid[k-1]
    else
      let lo[k-1] = mid[k-1]
    end
    let k = k + 1
  end
  let iteration = iteration + 1
end

* OFFSETS
* A copy whose bracket never left an end has an offset beyond 150 mV and
* is written at that end.
destroy all
let vos = (lo + hi)/2
let outside = mean(lo lt -0.1499) + mean(hi gt 0.1499)
let outside = outside*copies
let k = 1
while k le copies
  let value = vos[k-1]
  if k eq 1
    echo $&k $&value > sense_offset_vos.txt
  else
    echo $&k $&value >> sense_offset_vos.txt
  end
  let k = k + 1
end
let vos_mean = mean(vos)
let vos_sigma = sqrt(mean((vos - vos_mean)^2)*copies/(copies - 1))
let vos_mean_mv = vos_mean*1000
let vos_sigma_mv = vos_sigma*1000
if failed eq 0
  echo vos_mean_mv = $&vos_mean_mv
  echo vos_sigma_mv = $&vos_sigma_mv
  echo vos_outside = $&outside
else
  echo offset not measured: $&failed transient runs stopped early
end

* RESOLVE TIME
* 100 mV on every copy, from SAE at half supply to sa_c falling through half
* supply, where the a21oi raises DOUT. The lowest point of the winning node
* is kept as well, since it must stay above the threshold of its DOUT gate.
let k = 1
while k le copies
  alterparam dv$&k = 0.1
  let k = k + 1
end
destroy all
reset
let finish = 0
tran 50p 2.4n
let finish = time[length(time)-1]
if finish lt 2.399e-9
  let failed = failed + 1
end
let supply = v(vdd)[0]
let half = supply/2
let worst = 0
let lowest = supply
let missed = 0
let k = 1
while k le copies
  let group = floor((k - 1)/8) + 1
  let t_sae = -1
  meas tran t_sae when v(sae$&group)=$&half rise=1 > /dev/null
  let t_fall = -1
  meas tran t_fall when v(sa_c$&k)=$&half fall=1 > /dev/null
  let high = v(sa_t$&k)
  let low = v(sa_c$&k)
  let split = high[length(high)-1] - low[length(low)-1]
  if t_sae lt 0 or t_fall lt 0 or split lt half
    let missed = missed + 1
  else
    let resolve = t_fall - t_sae
    if resolve gt worst
      let worst = resolve
    end
    let winner_min = -1
    meas tran winner_min min v(sa_t$&k) from=$&t_sae to=2.4n > /dev/null
    if winner_min lt 0
      let missed = missed + 1
    end
    if winner_min lt lowest
      let lowest = winner_min
    end
  end
  let k = k + 1
end
let t_resolve_ps = worst*1e12
let winner_min_pct = lowest/supply*100
if missed eq 0 and failed eq 0
  echo t_resolve_ps = $&t_resolve_ps
  echo winner_min_pct = $&winner_min_pct
else
  echo resolve time not measured: $&missed copies missed and $&failed runs stopped early
end
.endc
.end
