Beta-helper mirrors with their output devices, reference currents ramped from zero
.include circuits/bias_mirror.sp
.include circuits/bias_mirror_wired.sp

vcc vcc 0 {vdd}
.nodeset v(line1)=0.45 v(line2)=0.45    ; near the zero-reference level, avoids rppd vmax warnings in the hot operating point

* STAGE 1 MIRROR AND Q1
iref1 0 pin1 pwl(0 0 2u 0.5m 2.2u 0.5m)
rsrc1 pin1 0 100k
csrc1 pin1 0 1p
xmirror1 vcc 0 pin1 line1 line1 bias_mirror_wired
xrfeed1 line1 dec1 0 rppd w=0.5u l=1.69u    ; 1 kohm ahead of the decoupling
xcdec1 dec1 0 cap_cmim w=11.55u l=11.55u    ; 0.2 pF
xrbase1 dec1 base1 0 rppd w=0.5u l=3.66u    ; 2 kohm, 3 kohm path in all
cwbase1 base1 0 10f                         ; wire estimate
xq1a col1 base1 0 0 npn13G2 Nx=6
xq1b col1 base1 0 0 npn13G2 Nx=6
vcol1 col1 0 0.75

* STAGE 2 MIRROR AND Q4
iref2 0 pin2 pwl(0 0 2u 0.5m 2.2u 0.5m)
rsrc2 pin2 0 100k
csrc2 pin2 0 1p
xmirror2 vcc 0 pin2 line2 line2 bias_mirror_wired
xrfeed2 line2 dec2 0 rppd w=0.5u l=1.69u    ; 1 kohm ahead of the decoupling
xcdec2 dec2 0 cap_cmim w=11.55u l=11.55u    ; 0.2 pF
xrbase2 dec2 base2 0 rppd w=0.5u l=4.84u    ; 2.6 kohm, 3.6 kohm path in all
cwbase2 base2 0 10f                         ; wire estimate
xq4 col2 base2 0 0 npn13G2 Nx=10
vcol2 col2 0 0.75

.control
set num_threads=1
save v(vcc) v(pin1) v(xmirror1.xmirror.sense) v(xmirror1.xmirror.gate) v(xmirror1.xmirror.arm) v(line1) v(col1) vcol1#branch
+ v(pin2) v(xmirror2.xmirror.sense) v(xmirror2.xmirror.gate) v(xmirror2.xmirror.arm) v(line2) v(col2) vcol2#branch
tran 2n 2.2u 0 2n

* COLLECTOR-EMITTER VOLTAGES
let vce_reference1_v = vecmax(v(pin1))
let vce_sense1_v = vecmax(v(xmirror1.xmirror.gate)-v(xmirror1.xmirror.sense))
let vce_clamp1_v = vecmax(v(pin1)-v(line1))
let vce_q1_v = vecmax(v(col1))
let vce_reference2_v = vecmax(v(pin2))
let vce_sense2_v = vecmax(v(xmirror2.xmirror.gate)-v(xmirror2.xmirror.sense))
let vce_clamp2_v = vecmax(v(pin2)-v(line2))
let vce_q4_v = vecmax(v(col2))

* WORST OF ALL EIGHT
let mirror_vce_max_v = vce_reference1_v
foreach device sense1 clamp1 q1 reference2 sense2 clamp2 q4
  let mirror_vce_max_v = (mirror_vce_max_v + vce_{$device}_v + abs(mirror_vce_max_v - vce_{$device}_v)) / 2
end

* SG13_LV TERMINAL PAIRS
let h1_d = v(xmirror1.xmirror.sense)
let h1_g = v(pin1)
let h1_s = v(line1)
let h1_b = v(line1)
let p1_d = v(xmirror1.xmirror.arm)
let p1_g = v(xmirror1.xmirror.gate)
let p1_s = v(vcc)
let p1_b = v(vcc)
let h2_d = v(xmirror2.xmirror.sense)
let h2_g = v(pin2)
let h2_s = v(line2)
let h2_b = v(line2)
let p2_d = v(xmirror2.xmirror.arm)
let p2_g = v(xmirror2.xmirror.gate)
let p2_s = v(vcc)
let p2_b = v(vcc)
let mos_max_v = 0
foreach device h1 p1 h2 p2
  let vmos_{$device}_gs = {$device}_g-{$device}_s
  let vmos_{$device}_gd = {$device}_g-{$device}_d
  let vmos_{$device}_ds = {$device}_d-{$device}_s
  let vmos_{$device}_gb = {$device}_g-{$device}_b
  let vmos_{$device}_db = {$device}_d-{$device}_b
  let vmos_{$device}_sb = {$device}_s-{$device}_b
  foreach pair gs gd ds gb db sb
    let pair_max = vecmax(abs(vmos_{$device}_{$pair}))
    let mos_max_v = (mos_max_v + pair_max + abs(mos_max_v - pair_max)) / 2
  end
end

* OUTPUT CURRENTS AT FULL REFERENCE
let last = length(time) - 1
let iout1_ma = -vcol1#branch[last] * 1e3
let iout2_ma = -vcol2#branch[last] * 1e3

* A transient that stops early leaves every figure unprinted.
if time[last] < 2.199e-6
  echo error: transient stopped before the end of the hold
else
  print vce_reference1_v vce_sense1_v vce_clamp1_v vce_q1_v
  print vce_reference2_v vce_sense2_v vce_clamp2_v vce_q4_v
  print mirror_vce_max_v mos_max_v iout1_ma iout2_ma
end
.endc
.end
