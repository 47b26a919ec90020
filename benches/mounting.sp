* Supply feed of the IP to the ideal source, included by the small-signal benches.
* ngspice takes net gnd as node 0 everywhere, inside the extracted core too, so
* the IP's ground return cannot carry an estimate and is ideal in every run.
lw_vcc supply vcc_wire 20p                      ; estimated wire load
rw_vcc vcc_wire vcc 0.1                         ; estimated wire load
