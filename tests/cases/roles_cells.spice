* Every HBT role of the core once, Q1 and Q3 in several units, with a few other devices
.subckt lna_core vcc vss vss2 in e1 n1 n2 ret e4 c5 vout out iref1 iref2 low_gain
X0 vout vss cap_cmim l=36.51u w=36.51u
X1 b4 bias2 vss rppd l=4.84u w=0.5u b=0
X10 c1 b1 e1 vss npn13g2 nx=6
X11 c1 b1 e1 vss npn13g2
+ nx=6
X12 n1 b2 c1 vss npn13g2 nx=2
X13 vcc b3 c1 vss npn13g2 nx=1
X14 vcc b3 c1 vss npn13g2 nx=1
X15 vcc b3 c1 vss npn13g2 nx=1
Xq4 c4 b4 e4 vss npn13g2 nx=10
Xq5 c5 vb2 c4 vss npn13g2 nx=5
Xqc b3 vcasc park vss npn13g2 nx=1
Xqp park bp vss vss npn13g2 nx=1
Xqm bk bk vss vss npn13g2 nx=1
Xqk bp bk vss vss npn13g2 nx=1
Xm1_xqd iref1 iref1 xm1_ref vss npn13g2 nx=1
Xm1_xqr xm1_ref xm1_base vss vss npn13g2 nx=1
Xm1_xqh vcc iref1 line1 vss npn13g2 nx=1
Xm2_xqd iref2 iref2 xm2_ref vss npn13g2 nx=1
Xm2_xqr xm2_ref xm2_base vss vss npn13g2 nx=1
Xm2_xqh vcc iref2 line2 vss npn13g2 nx=1
Cw0 b1 vss 8.5e-15
.ends lna_core
