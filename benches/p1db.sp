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
save v(rfemf) v(rfout) v(supply) v(vcc) v(vss) v(iref1) v(iref2) v(xdut.e1) v(xdut.n1) v(xdut.e4) v(xdut.c5)
+ v(xdut.xcore.c1) v(xdut.xcore.c4) v(xdut.xcore.b3) v(xdut.xcore.park) v(xdut.xcore.bp) v(xdut.xcore.bk)
+ v(xdut.xcore.pin1) v(xdut.xcore.xm1_sense) v(xdut.xcore.xm1_gate) v(xdut.xcore.xm1_arm) v(xdut.xcore.line1)
+ v(xdut.xcore.pin2) v(xdut.xcore.xm2_sense) v(xdut.xcore.xm2_gate) v(xdut.xcore.xm2_arm) v(xdut.xcore.line2)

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
    .include benches/stress.sp
    write p1db_{$name}_{$&index}.raw v(rfemf) v(rfout) $stress_vectors
    let index = index + 1
  end
end
.endc
.end
