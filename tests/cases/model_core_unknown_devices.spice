* core whose tap, output and tie capacitors name no model on this deck, so every block simulation fails
.subckt lna_core vcc vss vss2 in e1 n1 n2 ret e4 c5 vout out iref1 iref2 low_gain
X1 n2 b4 cap_cmim l=7.95u w=7.95u
X2 c5 out cap_cmim l=6.93u w=6.93u
X3 c4 b4 e4 vss npn13g2 nx=10
X4 vss2 vss cap_cmim l=51.64u w=51.64u
.ends lna_core
