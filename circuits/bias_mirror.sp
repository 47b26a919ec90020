.subckt bias_mirror vcc vss iref drive line selft=1    ; selft=0 only in AC loop-gain benches

* REFERENCE
xqd iref iref ref vss npn13G2 Nx=1 selft={selft}      ; holds Qr near one Vbe at any reference current
xqr ref base vss vss npn13G2 Nx=1 selft={selft}
xrb line base vss rppd w=0.5u l=70.6u                 ; 36 kohm, same Ib drop as 3 kohm at 12x and 3.6 kohm at 10x the current
xcp iref vss cap_cmim w=73u l=73u                     ; 8 pF, dominant pole, crossover near 80 MHz

* HELPER
xqh vcc iref drive vss npn13G2 Nx=1 selft={selft}
xrpd drive vss vss rppd w=0.5u l=23.3u                ; 12 kohm, about 35 uA net of the pull-up
xrpu vcc drive vss rppd w=0.5u l=52.9u                ; 27 kohm, see below

* With no reference current the helper is off and its emitter would sit at vss, so it would
* see all of vcc. The pull-up holds drive at 0.3 vcc, and is strong enough to charge the
* bias decoupling in the core within a 20 ns supply ramp.

.ends bias_mirror
