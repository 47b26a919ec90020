* Beta-helper mirror with its estimated wire loads, for the mirror benches only
* The drawn core gets these loads from extraction, so they stay out of bias_mirror.
* The inner nets are reached by their flattened names (xmirror.ref), which ngspice
* gives the child's nets.
.subckt bias_mirror_wired vcc gnd iref drive line selft=1
xmirror vcc gnd iref drive line bias_mirror selft={selft}
cwref xmirror.ref gnd 3f                              ; wire estimate
cwbase xmirror.base gnd 3f                            ; wire estimate
cwdrive drive gnd 10f                                 ; wire estimate
.ends bias_mirror_wired
