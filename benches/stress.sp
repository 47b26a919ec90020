* Collector-emitter voltage of every HBT and each terminal pair of every sg13_lv device,
* included inside .control after each transient. The including deck saves the nodes.
* The mirrors' inner nets carry the names of the extracted core (xm1_sense).

* HBTS
let vce_q1 = v(xdut.xcore.c1)-v(xdut.e1)
let vce_q2 = v(xdut.n1)-v(xdut.xcore.c1)
let vce_q3 = v(vcc)-v(xdut.xcore.c1)
let vce_q4 = v(xdut.xcore.c4)-v(xdut.e4)
let vce_q5 = v(xdut.c5)-v(xdut.xcore.c4)
let vce_qc = v(xdut.xcore.b3)-v(xdut.xcore.park)
let vce_qp = v(xdut.xcore.park)-v(vss)
let vce_qk = v(xdut.xcore.bp)-v(vss)
let vce_qm = v(xdut.xcore.bk)-v(vss)
let vce_qr1 = v(xdut.xcore.pin1)-v(vss)
let vce_qlim1 = v(xdut.xcore.pin1)-v(xdut.xcore.line1)
let vce_qs1 = v(xdut.xcore.xm1_gate)-v(xdut.xcore.xm1_sense)
let vce_qr2 = v(xdut.xcore.pin2)-v(vss)
let vce_qlim2 = v(xdut.xcore.pin2)-v(xdut.xcore.line2)
let vce_qs2 = v(xdut.xcore.xm2_gate)-v(xdut.xcore.xm2_sense)
set stress_vectors = ( vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_qc vce_qp vce_qk vce_qm vce_qr1 vce_qlim1 vce_qs1 vce_qr2 vce_qlim2 vce_qs2 )

* SG13_LV DEVICES, DRAIN, GATE, SOURCE AND WELL
* Mh is the helper, its well on its source; Mp is the push switch, its well on vcc.
let mh1_d = v(xdut.xcore.xm1_sense)
let mh1_g = v(xdut.xcore.pin1)
let mh1_s = v(xdut.xcore.line1)
let mh1_b = v(xdut.xcore.line1)
let mp1_d = v(xdut.xcore.xm1_arm)
let mp1_g = v(xdut.xcore.xm1_gate)
let mp1_s = v(vcc)
let mp1_b = v(vcc)
let mh2_d = v(xdut.xcore.xm2_sense)
let mh2_g = v(xdut.xcore.pin2)
let mh2_s = v(xdut.xcore.line2)
let mh2_b = v(xdut.xcore.line2)
let mp2_d = v(xdut.xcore.xm2_arm)
let mp2_g = v(xdut.xcore.xm2_gate)
let mp2_s = v(vcc)
let mp2_b = v(vcc)
foreach device mh1 mp1 mh2 mp2
  let vmos_{$device}_gs = {$device}_g-{$device}_s
  let vmos_{$device}_gd = {$device}_g-{$device}_d
  let vmos_{$device}_ds = {$device}_d-{$device}_s
  let vmos_{$device}_gb = {$device}_g-{$device}_b
  let vmos_{$device}_db = {$device}_d-{$device}_b
  let vmos_{$device}_sb = {$device}_s-{$device}_b
  set stress_vectors = ( $stress_vectors vmos_{$device}_gs vmos_{$device}_gd vmos_{$device}_ds vmos_{$device}_gb vmos_{$device}_db vmos_{$device}_sb )
end
