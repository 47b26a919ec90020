* Core of the single-balanced down-conversion mixer

.subckt mixer_core rf lop lon ifp ifn vcc vss iref3

* TRANSCONDUCTOR

* MIRROR

* SWITCHING PAIR

* IF LOADS

* LO TERMINATION

* BASE LINE

* STANDBY

.ends mixer_core
