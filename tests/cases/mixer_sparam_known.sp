Three ports with known reflections: a series R-L at rf, resistors at both LO ports, and an R-C at the IF
vp1 rf 0 dc 0 ac 1 portnum 1 z0 50
vp2 lop 0 dc 0 ac 0 portnum 2 z0 50
vp3 lon 0 dc 0 ac 0 portnum 3 z0 50
rrf rf mid 50
lrf mid 0 100p
rlop lop 0 75
rlon lon 0 60
rif ifp ifn 100
rifdc ifn 0 1k
cif ifp ifn 0.3p
iif ifn ifp dc 0 ac 0
.control
set num_threads=1
sp lin 151 20e9 35e9
write mixer_sparam.raw S_1_1 S_2_2 S_3_3
alter @vp1[acmag]=0
alter @iif[acmag]=1
ac lin 200 0.1e9 20e9
let if_z = v(ifp)-v(ifn)
write mixer_if.raw if_z
.endc
.end
