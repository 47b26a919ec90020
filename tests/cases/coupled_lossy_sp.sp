Two shunt coils of Q 12 with magnetic coupling, a common return and a bridging capacitor, S-parameters
.param kc=0.36 lcoil=140p
vin n1 0 dc 0 ac 1 portnum 1 z0 50
vout n2 0 dc 0 ac 0 portnum 2 z0 50
r1 n1 m1 {2*3.14159265*28e9*lcoil/12}
l1 m1 ret {lcoil}
r2 n2 m2 {2*3.14159265*28e9*lcoil/12}
l2 m2 ret {lcoil}
k12 l1 l2 {kc}
vreturn ret 0 0
cc n1 n2 50f

* tank capacitors
c1 n1 0 200f
c2 n2 0 200f
.options num_threads=1

.control
sp lin 691 1e9 70e9
write sparam_hg.raw
.endc
.end
