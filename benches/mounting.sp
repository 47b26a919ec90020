* Ground return and supply feed of the IP to the ideal ground and source,
* included by the small-signal benches.
lw_gnd gnd gnd_wire 20p                         ; estimated wire load
rw_gnd gnd_wire 0 0.1                           ; estimated wire load, skin-effect loss at 28 GHz
lw_vcc supply vcc_wire 20p                      ; estimated wire load
rw_vcc vcc_wire vcc 0.1                         ; estimated wire load
