* Lumped coil, Q = 12 at 28 GHz from a series resistance
.subckt coil a b l=100p
rloss a m {2*3.14159265*28e9*l/12}
lcoil m b {l}
.ends coil
