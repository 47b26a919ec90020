LNA whole-circuit transient from supply ramp through both mode changes
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

.param mount=1

* SUPPLY RAMP, THEN REFERENCES
vcc supply 0 pwl(0 0 20n {vdd})
iref1 0 iref1_src pwl(0 0 20n 0 40n 0.5m)
rref1 0 iref1_src 100k
cref1 0 iref1_src 1p
vsense1 iref1_src iref1 0
iref2 0 iref2_src pwl(0 0 20n 0 40n 0.5m)
rref2 0 iref2_src 100k
cref2 0 iref2_src 1p
vsense2 iref2_src iref2 0

* MODE: HIGH GAIN, LOW GAIN FROM 100 NS, HIGH GAIN AGAIN FROM 160 NS
vmode mode_src 0 pwl(0 0 100n 0 101n 1.2 160n 1.2 161n 0)
rmode mode_src low_gain 1k

* -40 DBM TONE FROM 40 NS
vin rfemf 0 dc 0 sin(0 6.325m 28e9 40n)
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
+ v(xdut.xcore.b2) vcc#branch vsense1#branch vsense2#branch l.xdut.xle1.lcoil#branch l.xdut.xle2.lcoil#branch
tran 1p 220n 0 1p
let supply_v = v(supply)
let supply_i = -i(vcc)
let iref_i = i(vsense1)+i(vsense2)
let headroom_iref1 = v(vcc)-v(iref1)
let headroom_iref2 = v(vcc)-v(iref2)

.include benches/stress.sp
write function.raw v(rfemf) v(rfout) supply_v supply_i iref_i headroom_iref1 headroom_iref2 $stress_vectors

* Q1 and Q4 bias and Q3's park depth in the last high-gain window
meas tran q1_ie avg l.xdut.xle1.lcoil#branch from=200n to=220n
meas tran q4_ie avg l.xdut.xle2.lcoil#branch from=200n to=220n
meas tran q2_base avg v(xdut.xcore.b2) from=200n to=220n
meas tran q3_base avg v(xdut.xcore.b3) from=200n to=220n
let q3_park_v = q2_base - q3_base
echo "q3_park_v = $&q3_park_v"
let q1_ie_ma = 1000*q1_ie
let q4_ie_ma = 1000*q4_ie
echo "q1_ie_ma = $&q1_ie_ma"
echo "q4_ie_ma = $&q4_ie_ma"
.endc
.end
