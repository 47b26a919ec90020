LNA standby with a 0 dBm tone at rfin, then both references stepping on
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

.param mount=1

* SUPPLY RAMP, REFERENCES OFF UNTIL 65 NS
vcc supply 0 pwl(0 0 20n {vdd})
iref1 0 iref1_src pwl(0 0 65n 0 66n 0.5m)
rref1 0 iref1_src 100k
cref1 0 iref1_src 1p
vsense1 iref1_src iref1 0
iref2 0 iref2_src pwl(0 0 65n 0 66n 0.5m)
rref2 0 iref2_src 100k
cref2 0 iref2_src 1p
vsense2 iref2_src iref2 0

* HIGH GAIN
vmode mode_src 0 0
rmode mode_src low_gain 1k

* 28 GHZ TONE, A 0 DBM BURST IN STANDBY, THEN -40 DBM
* The burst arrives 10 ns after vcc has settled, as a burst reaches a receiver that
* has been in standby, rises over 2.5 ns and stays at 0 dBm available for 22.5 ns.
vlevel level 0 pwl(0 0 30n 0 32.5n 0.63246 55n 0.63246 55.1n 6.3246m)
bemf rfemf 0 v=v(level)*sin(2*pi*28e9*time)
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
+ vcc#branch vsense1#branch vsense2#branch
* The run ends 64 ns after the step, so a turn-on of up to 60 ns is read against
* a final gain from the last 4 ns.
tran 1p 129n 0 1p

let supply_v = v(supply)
let supply_i = -i(vcc)
let iref1_i = i(vsense1)
let iref2_i = i(vsense2)

.include benches/stress.sp
write standby.raw v(rfemf) v(rfout) supply_v supply_i iref1_i iref2_i $stress_vectors
.endc
.end
