* Collector-emitter voltage of every HBT and each terminal pair of every sg13_lv device
* of the mixer, included inside .control after each transient. The including deck saves
* the nodes.

* HBTS
let vce_qg = v(xmix.xcore.com)-v(xmix.eg)
let vce_qsp = v(ifp)-v(xmix.xcore.com)
let vce_qsn = v(ifn)-v(xmix.xcore.com)
let vce_qd1 = v(xmix.xcore.line)-v(xmix.xcore.x)
let vce_qd2 = v(xmix.xcore.x)-v(vss)
let vce_qr = v(xmix.xcore.pin3)-v(vss)
let vce_qlim = v(xmix.xcore.pin3)-v(xmix.xcore.line3)
let vce_qs = v(xmix.xcore.xm3.gate)-v(xmix.xcore.xm3.sense)
set stress_vectors = ( vce_qg vce_qsp vce_qsn vce_qd1 vce_qd2 vce_qr vce_qlim vce_qs )

* SG13_LV DEVICES, DRAIN, GATE, SOURCE AND WELL
* Mh is the mirror's helper, its well on its source; Mp is the push switch, its well on vcc.
let mh_d = v(xmix.xcore.xm3.sense)
let mh_g = v(xmix.xcore.pin3)
let mh_s = v(xmix.xcore.line3)
let mh_b = v(xmix.xcore.line3)
let mp_d = v(xmix.xcore.xm3.arm)
let mp_g = v(xmix.xcore.xm3.gate)
let mp_s = v(vcc)
let mp_b = v(vcc)
foreach device mh mp
  let vmos_{$device}_gs = {$device}_g-{$device}_s
  let vmos_{$device}_gd = {$device}_g-{$device}_d
  let vmos_{$device}_ds = {$device}_d-{$device}_s
  let vmos_{$device}_gb = {$device}_g-{$device}_b
  let vmos_{$device}_db = {$device}_d-{$device}_b
  let vmos_{$device}_sb = {$device}_s-{$device}_b
  set stress_vectors = ( $stress_vectors vmos_{$device}_gs vmos_{$device}_gd vmos_{$device}_ds vmos_{$device}_gb vmos_{$device}_db vmos_{$device}_sb )
end
