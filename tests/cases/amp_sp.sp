Transconductor with a feedback capacitor, S-parameters with the mode pin at two levels
* The two ports differ in match and the two directions in transfer, so a swap of
* S12 and S21 or of S11 and S22 shows in every sample.
.temp 27
.param vdd=1.8
.param mode=0
.param gm={40m - 25m*mode}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
rin rfin 0 100
cin rfin 0 120f
gamp rfout 0 rfin 0 {gm}
rout rfout 0 200
cout rfout 0 60f
cfeed rfin rfout 4f

.control
set num_threads=1
sp lin 70 1e9 70e9
write sparam_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
alterparam mode=1.2
reset
sp lin 70 1e9 70e9
write sparam_lg.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
