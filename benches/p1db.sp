LNA single-tone compression in low gain then high gain
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

.param mode=1.2 amp=1m mount=1

* SUPPLY AND REFERENCES
vcc supply 0 {vdd}
iref1 0 iref1 0.5m
rref1 0 iref1 100k
cref1 0 iref1 1p
iref2 0 iref2 0.5m
rref2 0 iref2 100k
cref2 0 iref2 1p
vmode mode_src 0 {mode}
rmode mode_src low_gain 1k

* 28 GHZ SOURCE AND LOAD
vin rfemf 0 dc 0 sin(0 {amp} 28e9)
rsource rfemf rfin 50
rload rfout 0 50

* MOUNTING
.include benches/mounting.sp

xdut rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna

.control
set num_threads=1
* Schematic names of the mirror's inner nets (xm1.sense). The extracted core names them xm1_sense.
save v(rfemf) v(rfout) v(supply) v(vcc) v(vss) v(iref1) v(iref2) v(xdut.e1) v(xdut.n1) v(xdut.e4) v(xdut.c5)
+ v(xdut.xcore.c1) v(xdut.xcore.c4) v(xdut.xcore.b3) v(xdut.xcore.park) v(xdut.xcore.bp) v(xdut.xcore.bk)
+ v(xdut.xcore.xm1.sense) v(xdut.xcore.xm1.gate) v(xdut.xcore.xm1.arm) v(xdut.xcore.line1)
+ v(xdut.xcore.xm2.sense) v(xdut.xcore.xm2.gate) v(xdut.xcore.xm2.arm) v(xdut.xcore.line2)

* Both modes step through the same inputs. The high-gain sweep runs up to
* the low-gain sweep's strongest input, because a receiver can meet that
* level before it changes mode.
foreach mode 1.2 0
  if $mode = 0
    set name = hg
  else
    set name = lg
  end
  let index = 0
  foreach level -40 -30 -24 -20 -17 -14 -11 -9
    let amplitude = sqrt(0.4*10^($level/10))
    alterparam mode=$mode
    alterparam amp=$&amplitude
    reset
    tran 1p 8n 0 1p
    let vce_q1 = v(xdut.xcore.c1)-v(xdut.e1)
    let vce_q2 = v(xdut.n1)-v(xdut.xcore.c1)
    let vce_q3 = v(vcc)-v(xdut.xcore.c1)
    let vce_q4 = v(xdut.xcore.c4)-v(xdut.e4)
    let vce_q5 = v(xdut.c5)-v(xdut.xcore.c4)
    let vce_qc = v(xdut.xcore.b3)-v(xdut.xcore.park)
    let vce_qp = v(xdut.xcore.park)-v(vss)
    let vce_qk = v(xdut.xcore.bp)-v(vss)
    let vce_qm = v(xdut.xcore.bk)-v(vss)
    let vce_qr1 = v(iref1)-v(vss)
    let vce_qs1 = v(xdut.xcore.xm1.gate)-v(xdut.xcore.xm1.sense)
    let vce_qlim1 = v(iref1)-v(xdut.xcore.line1)
    let vce_qr2 = v(iref2)-v(vss)
    let vce_qs2 = v(xdut.xcore.xm2.gate)-v(xdut.xcore.xm2.sense)
    let vce_qlim2 = v(iref2)-v(xdut.xcore.line2)
    let h1_d = v(xdut.xcore.xm1.sense)
    let h1_g = v(iref1)
    let h1_s = v(xdut.xcore.line1)
    let h1_b = v(xdut.xcore.line1)
    let p1_d = v(xdut.xcore.xm1.arm)
    let p1_g = v(xdut.xcore.xm1.gate)
    let p1_s = v(vcc)
    let p1_b = v(vcc)
    let h2_d = v(xdut.xcore.xm2.sense)
    let h2_g = v(iref2)
    let h2_s = v(xdut.xcore.line2)
    let h2_b = v(xdut.xcore.line2)
    let p2_d = v(xdut.xcore.xm2.arm)
    let p2_g = v(xdut.xcore.xm2.gate)
    let p2_s = v(vcc)
    let p2_b = v(vcc)
    set mos_vectors = ( )
    foreach device h1 p1 h2 p2
      let vmos_{$device}_gs = {$device}_g-{$device}_s
      let vmos_{$device}_gd = {$device}_g-{$device}_d
      let vmos_{$device}_ds = {$device}_d-{$device}_s
      let vmos_{$device}_gb = {$device}_g-{$device}_b
      let vmos_{$device}_db = {$device}_d-{$device}_b
      let vmos_{$device}_sb = {$device}_s-{$device}_b
      set mos_vectors = ( $mos_vectors vmos_{$device}_gs vmos_{$device}_gd vmos_{$device}_ds vmos_{$device}_gb vmos_{$device}_db vmos_{$device}_sb )
    end
    write p1db_{$name}_{$&index}.raw v(rfemf) v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_qc vce_qp vce_qk vce_qm vce_qr1 vce_qs1 vce_qlim1 vce_qr2 vce_qs2 vce_qlim2 $mos_vectors
    let index = index + 1
  end
end
.endc
.end
