* Interstage coil pair, both ends returned to vcc, Q = 12 at 28 GHz
* The positive coupling puts the odd mode on L(1-k), which with the
* bridging capacitor places a transmission zero above the passband.
.subckt coupled_coils vcc n1 n2 l=140p k=0.36
rloss1 n1 m1 {2*3.14159265*28e9*l/12}
l1 m1 vcc {l}
rloss2 n2 m2 {2*3.14159265*28e9*l/12}
l2 m2 vcc {l}
kpair l1 l2 {k}
.ends coupled_coils
