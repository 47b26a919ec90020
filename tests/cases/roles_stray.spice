* Every HBT role of the core, and one more HBT with Q1's collector and base but its emitter on vss
.subckt lna_core vcc vss in e1 n1 n2 ret e4 c5 vout out iref1 iref2 low_gain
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
X16 c1 b1 vss vss npn13g2 nx=6
Xriso1 iref1 pin1 vss rppd l=1.69u w=0.5u b=0
Xm1_xqr pin1 xm1_base vss vss npn13g2 nx=1
Xm1_xqlim pin1 pin1 line1 vss npn13g2 nx=1
Xm1_xqs xm1_gate line1 xm1_sense vss npn13g2 nx=1
Xm1_xmh xm1_sense pin1 line1 line1 sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xm1_xmp xm1_arm xm1_gate vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xm2_xqr pin2 xm2_base vss vss npn13g2 nx=1
Xm2_xqlim pin2 pin2 line2 vss npn13g2 nx=1
Xm2_xqs xm2_gate line2 xm2_sense vss npn13g2 nx=1
Xm2_xmh xm2_sense pin2 line2 line2 sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xm2_xmp xm2_arm xm2_gate vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw0 b1 vss 8.5e-15
.ends lna_core
