* Core of the single-balanced down-conversion mixer
.include bias_mirror.sp

.subckt mixer_core rf lop lon ifp ifn vcc vss iref3 eg

* TRANSCONDUCTOR
* Rbg is Qg's ballast and the input match's shunt loss at once. It returns to the decoupled
* bias node, so the loss needs no capacitor of its own and carries no DC.
xcin rf bg cap_cmim w=14.0u l=14.0u             ; 0.3 pF DC block and series tuning, small so that the mirror charges Qg's base soon after the reference steps on
xqga com bg eg vss npn13G2 Nx=10                ; 4.7 mA each, 0.47 mA per emitter as in the mirror's reference device, 1:20 to it
xqgb com bg eg vss npn13G2 Nx=10
xrbg bq bg vss rppd w=4u l=2.69u                ; 190 ohm, takes enough of the input power to set Gm from the EMF near 45 mS

* MIRROR
xriso3 iref3 pin3 vss rppd w=0.5u l=1.69u       ; 1 kohm, keeps the reference source's own capacitance off the core at RF
xm3 vcc vss pin3 line3 line3 bias_mirror
xrbq line3 bq vss rppd w=0.5u l=1.99u           ; 1.15 kohm, with Rbg under the 1.56 kohm that matches the reference's base drop, for 9.5 mA at tt
xcbq bq vss cap_cmim w=11.55u l=11.55u          ; 0.2 pF, RF ground of Rbg, small so that Qg settles within 20 ns of the reference step at slow_cold

* SWITCHING PAIR

* IF LOADS

* LO TERMINATION

* BASE LINE

* STANDBY

.ends mixer_core
