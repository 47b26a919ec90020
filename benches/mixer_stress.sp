* Collector-emitter voltage of every mixer HBT and each terminal pair of every sg13_lv
* device, included inside .control after each transient. The including deck saves the nodes.

* HBTS
let vce_qg = v(xmix.xcore.com)-v(xmix.eg)
let vce_q1 = v(ifp)-v(xmix.xcore.com)
let vce_q2 = v(ifn)-v(xmix.xcore.com)
let vce_qr3 = v(xmix.xcore.pin3)-v(vss)
let vce_qlim3 = v(xmix.xcore.pin3)-v(xmix.xcore.line3)
let vce_qs3 = v(xmix.xcore.xm3.gate)-v(xmix.xcore.xm3.sense)
set stress_vectors = ( vce_qg vce_q1 vce_q2 vce_qr3 vce_qlim3 vce_qs3 )

* SG13_LV DEVICES, DRAIN, GATE, SOURCE AND WELL
* Mh is the mirror's helper, its well on its source; Mp is the push switch, its well on vcc.
let mh3_d = v(xmix.xcore.xm3.sense)
let mh3_g = v(xmix.xcore.pin3)
let mh3_s = v(xmix.xcore.line3)
let mh3_b = v(xmix.xcore.line3)
let mp3_d = v(xmix.xcore.xm3.arm)
let mp3_g = v(xmix.xcore.xm3.gate)
let mp3_s = v(vcc)
let mp3_b = v(vcc)
foreach device mh3 mp3
  let vmos_{$device}_gs = {$device}_g-{$device}_s
  let vmos_{$device}_gd = {$device}_g-{$device}_d
  let vmos_{$device}_ds = {$device}_d-{$device}_s
  let vmos_{$device}_gb = {$device}_g-{$device}_b
  let vmos_{$device}_db = {$device}_d-{$device}_b
  let vmos_{$device}_sb = {$device}_s-{$device}_b
  set stress_vectors = ( $stress_vectors vmos_{$device}_gs vmos_{$device}_gd vmos_{$device}_ds vmos_{$device}_gb vmos_{$device}_db vmos_{$device}_sb )
end
