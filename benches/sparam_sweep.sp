* Both-mode sweep of the S-parameter benches, which set .param mode and mount before including it
.include circuits/lna_core.sp
.include circuits/coil.sp
.include circuits/coupled_coils.sp
.include circuits/lna.sp

* SUPPLY AND REFERENCES
.include benches/supply.sp

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* MOUNTING
.include benches/mounting.sp

xdut rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna

.control
set num_threads=1
sp lin 691 1e9 70e9
write sparam_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
alterparam mode=1.2
reset
sp lin 691 1e9 70e9
write sparam_lg.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
