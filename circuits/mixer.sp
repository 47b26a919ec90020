* Single-balanced down-conversion mixer, core with its lumped coils
.subckt mixer rf lop lon ifp ifn vcc vss vss_leg iref3
xlb rf in coil l=220p                           ; series arm of the input match with Cin
xleg eg_coil vss_leg coil l=45p                 ; Qg's degeneration, 55 pH with its route and via stack
xcore in lop lon ifp ifn vcc vss iref3 eg mixer_core

* ROUTES FROM THE CORE'S EDGE TO THE COILS
* The core is not drawn yet. Each estimate is a short route at the widths of the LNA's
* e1 route with the lead to its coil.
lw_eg eg eg_coil 5p                             ; wire estimate, Qg's emitters to Leg
cw_in in vss 10f                                ; wire estimate, Lb to the core's rf pin
.ends mixer
