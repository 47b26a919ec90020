.subckt bias_mirror vcc vss iref drive line selft=1    ; selft=0 only in AC loop-gain benches

* REFERENCE
xqr iref base vss vss npn13G2 Nx=1 selft={selft}      ; collector on the pin, 1:12 to Q1 and 1:10 to Q4
xrb line base vss rppd w=0.5u l=61.17u                ; 31.2 kohm, under the 36 kohm that matches the base drops, offsets Qr's low Vce
xrz iref comp vss rppd w=2u l=2.81u                   ; 400 ohm, with Cp a zero at 50 MHz, under the loop's crossover
xcp comp vss cap_cmim w=73u l=73u                     ; 8 pF, dominant pole
xqlim iref iref drive vss npn13G2 Nx=1 selft={selft}  ; off in use, see below

* HELPER
* A PMOS follower puts the pin one Vgs below the line, about 0.4 V, and draws no
* reference current. Its n-well is tied to its source, so no pair sees more than the line.
* It is narrow so that in standby it drops enough to hold the line near 0.5 V. Q1 then
* leaks enough to keep its collector, which nothing else holds, under 1.5 V at fast_hot.
xmh sense iref drive drive sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrs sense vss vss rppd w=0.5u l=14.5u                 ; 7.5 kohm, Qs opens once the helper carries under about 15 uA

* PUSH
* Qs opens the switch when the helper runs short, so the line is pushed only as hard
* as its load needs. In standby the pin sits at 0 V and the helper is fully on, so
* sense follows the line and Qs and the switch stay off.
xqs gate drive sense vss npn13G2 Nx=1 selft={selft}
xrg vcc gate vss rppd w=0.5u l=78.5u                  ; 40 kohm
xrgd1 gate gd1 vss rppd w=0.5u l=78.5u               ; 120 kohm in three, holds Qs under 0.75 (vcc - sense) and the switch under 0.4 V off
xrgd2 gd1 gd2 vss rppd w=0.5u l=78.5u
xrgd3 gd2 sense vss rppd w=0.5u l=78.5u
xmp arm gate vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; long, leaks a few uA at 0.4 V
xcg gate vcc cap_cmim w=8.17u l=8.17u                 ; 0.1 pF, a pole near 50 MHz with Rg and the chain, cuts the push's gain at the crossover and keeps it fast
xrpu arm drive vss rppd w=0.5u l=23.36u               ; 12 kohm, up to 55 uA at slow_hot with the switch on
xrkeep vcc arm vss rppd w=0.5u l=66.68u               ; 34 kohm, keeps the switch's drain within 1.1 V of vcc in standby

* The pin has no DC path of its own while the helper's gate is high. Qlim holds it within
* a Vbe of the line, which keeps the operating point from settling with the pin far above vcc.

.ends bias_mirror
