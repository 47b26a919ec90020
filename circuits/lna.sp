* Two-range 28 GHz LNA, core with its lumped coils
.subckt lna rfin rfout vcc gnd iref1 iref2 low_gain
xlb rfin in coil l=280p                         ; base coil, tunes out Q1's input with Cin
xle1 e1 gnd coil l=40p                          ; 50 ohm real input
xpair ret n1 n2 coupled_coils l=140p k=0.36
xle2 e4 gnd coil l=20p                          ; stage 2 degeneration
xlout c5 vout coil l=420p                       ; shunt arm of the output match
xcore vcc gnd in e1 n1 n2 ret e4 c5 vout rfout iref1 iref2 low_gain lna_core

* ROUTES FROM THE CORE'S EDGE TO THE COILS
cw_n1 n1 gnd 10f                                ; wire estimate
cw_n2 n2 gnd 10f                                ; wire estimate
cw_c5 c5 gnd 10f                                ; wire estimate
.ends lna
