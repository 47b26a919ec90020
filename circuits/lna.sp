* Two-range 28 GHz LNA, core with its lumped coils
.subckt lna rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain
xlb rfin in coil l=342p                         ; base coil, tunes out Q1's input with Cin
xle1 e1_coil vss_le1 coil l=20p                 ; with the e1 route and the via, the input match; kept short so that a 0 dBm burst in standby rings Q1's emitter less
xpair ret_coil n1 n2 coupled_coils l=140p k=0.36
xle2 e4_coil vss_le2 coil l=20p                 ; stage 2 degeneration
xlout c5 vout coil l=420p                       ; shunt arm of the output match
xcore vcc vss vss2 in e1 n1 n2 ret e4 c5 vout rfout iref1 iref2 low_gain lna_core

* ROUTES FROM THE CORE'S EDGE TO THE COILS
* Extraction gives no inductance, so each route that carries a coil current
* is entered here in series with its coil. The drawn lengths are printed by
* make layout. Each estimate is the drawn route (about 0.2 pH/um at these
* widths) plus the lead from the core's edge to the coil.
lw_ret ret ret_coil 15p                         ; wire estimate, ret to Rm drawn 9.7 um long and 20.4 um wide, with the lead to the pair
lw_e1 e1 e1_coil 5p                             ; wire estimate, e1 drawn 4.3 um long and 26.1 um wide, with the lead to Le1
lw_e4 e4 e4_coil 5p                             ; wire estimate, e4 drawn 4.3 um long and 18.5 um wide, with the lead to Le2
cw_n1 n1 vss 10f                                ; wire estimate
cw_n2 n2 vss 10f                                ; wire estimate
cw_c5 c5 vss 10f                                ; wire estimate
.ends lna
