Two shunt coils with magnetic coupling and a bridging capacitor, S-parameters
.param kc=0.36
vin n1 0 dc 0 ac 1 portnum 1 z0 50
vout n2 0 dc 0 ac 0 portnum 2 z0 50
l1 n1 0 140p
l2 n2 0 140p
k12 l1 l2 {kc}
cc n1 n2 50f

* tank capacitors and a loss giving Q = 12 at 28 GHz
c1 n1 0 200f
c2 n2 0 200f
r1 n1 0 295.56
r2 n2 0 295.56
.options num_threads=1

.control
sp lin 691 1e9 70e9
write sparam_hg.raw
.endc
.end
