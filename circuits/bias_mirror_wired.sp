* Beta-helper mirror with its estimated wire loads, for the mirror benches only
* The drawn core gets these loads from extraction, so they stay out of bias_mirror.
* The inner nets are reached by their flattened names (xmirror.base), which ngspice
* gives the child's nets.
.subckt bias_mirror_wired vcc vss iref drive line selft=1
xmirror vcc vss iref drive line bias_mirror selft={selft}
cwbase xmirror.base vss 3f                            ; wire estimate
cwsense xmirror.sense vss 3f                          ; wire estimate
cwgate xmirror.gate vss 3f                            ; wire estimate
cwarm xmirror.arm vss 3f                              ; wire estimate
cwdrive drive vss 10f                                 ; wire estimate
.ends bias_mirror_wired
