* Core of the single-balanced down-conversion mixer
.include bias_mirror.sp

.subckt mixer_core rf lop lon ifp ifn vcc vss iref3 eg

* TRANSCONDUCTOR
* Rbg is Qg's ballast and the input match's shunt loss at once. It returns to the decoupled
* bias node, so the loss needs no capacitor of its own and carries no DC.
xcin rf bg cap_cmim w=14.0u l=14.0u             ; 0.3 pF DC block and series tuning, small so that the mirror charges Qg's base soon after the reference steps on
xqga com bg eg vss npn13G2 Nx=8                 ; 4.1 mA each at tt, 0.5 mA per emitter. Two Nx=10 had lower fT and Gm at slow_hot and left S11 at -8.9 dB
xqgb com bg eg vss npn13G2 Nx=8
xrbg bq bg vss rppd w=4u l=2.69u                ; 190 ohm, takes enough of the input power to set Gm from the EMF near 45 mS

* MIRROR
xriso3 iref3 pin3 vss rppd w=0.5u l=1.69u       ; 1 kohm, keeps the reference source's own capacitance off the core at RF
xm3 vcc vss pin3 line3 line3 bias_mirror
xrbq line3 bq vss rppd w=0.5u l=1.99u           ; 1.15 kohm, with Rbg 8.2 mA at tt and 9.0 mA at slow_hot
xcbq bq vss cap_cmim w=11.55u l=11.55u          ; 0.2 pF, RF ground of Rbg, small so that Qg settles within 20 ns of the reference step at slow_cold

* SWITCHING PAIR
* The kit draws an HBT's area mismatch once for each instance, 10 % whatever its Nx, and
* the pair's mismatch sets the LO leakage at rf. Each side is therefore fifteen Nx=1 devices.
* One Nx=10 per side leaked up to -55 dBm over the samples, and ten Nx=1 up to -56 dBm once
* the transconductor was in place.
xqsp1 ifp bp com vss npn13G2 Nx=1                ; 0.27 mA each at tt, a low emitter resistance per side switches harder than Nx=4
xqsp2 ifp bp com vss npn13G2 Nx=1
xqsp3 ifp bp com vss npn13G2 Nx=1
xqsp4 ifp bp com vss npn13G2 Nx=1
xqsp5 ifp bp com vss npn13G2 Nx=1
xqsp6 ifp bp com vss npn13G2 Nx=1
xqsp7 ifp bp com vss npn13G2 Nx=1
xqsp8 ifp bp com vss npn13G2 Nx=1
xqsp9 ifp bp com vss npn13G2 Nx=1
xqsp10 ifp bp com vss npn13G2 Nx=1
xqsp11 ifp bp com vss npn13G2 Nx=1
xqsp12 ifp bp com vss npn13G2 Nx=1
xqsp13 ifp bp com vss npn13G2 Nx=1
xqsp14 ifp bp com vss npn13G2 Nx=1
xqsp15 ifp bp com vss npn13G2 Nx=1
xqsn1 ifn bn com vss npn13G2 Nx=1
xqsn2 ifn bn com vss npn13G2 Nx=1
xqsn3 ifn bn com vss npn13G2 Nx=1
xqsn4 ifn bn com vss npn13G2 Nx=1
xqsn5 ifn bn com vss npn13G2 Nx=1
xqsn6 ifn bn com vss npn13G2 Nx=1
xqsn7 ifn bn com vss npn13G2 Nx=1
xqsn8 ifn bn com vss npn13G2 Nx=1
xqsn9 ifn bn com vss npn13G2 Nx=1
xqsn10 ifn bn com vss npn13G2 Nx=1
xqsn11 ifn bn com vss npn13G2 Nx=1
xqsn12 ifn bn com vss npn13G2 Nx=1
xqsn13 ifn bn com vss npn13G2 Nx=1
xqsn14 ifn bn com vss npn13G2 Nx=1
xqsn15 ifn bn com vss npn13G2 Nx=1

* IF LOADS
xrlp vcc ifp vss rppd w=20u l=7.5u               ; 100 ohm, for the gain at slow_hot, 0.4 V drop
xrln vcc ifn vss rppd w=20u l=7.5u
xclp ifp vss cap_cmim w=11.55u l=11.55u          ; 0.2 pF, with the pair's own capacitance a pole near 14 GHz, 0.6 dB off at 5 GHz
xcln ifn vss cap_cmim w=11.55u l=11.55u

* LO TERMINATION
xrtp lop vss vss rppd w=10u l=1.65u              ; 50 ohm
xrtn lon vss vss rppd w=10u l=1.65u
xccp lop bp cap_cmim w=25.82u l=25.82u           ; 1 pF, 6.5 ohm at 24.5 GHz
xccn lon bn cap_cmim w=25.82u l=25.82u
xrbp line bp vss rppd w=0.5u l=1.69u             ; 1 kohm, keeps the LO off the line
xrbn line bn vss rppd w=0.5u l=1.69u

* BASE LINE
* Two diodes hold the line at two Vbe, one for Qg's Vce and one for the pair's Vbe, where
* vcc leaves room for them. At 1.71 V the line sits lower, set by Rline and the pair's base
* current, and Qg's Vce goes with it, so Rline is as low as the standby current allows.
* Rline holds the line from vcc while the reference is off.
xrline vcc line vss rppd w=0.5u l=15.5u          ; 8 kohm. With 16 kohm the pair's base current held the line at 1.10 V at slow_hot, and Qg saturated
xqd1 line line x vss npn13G2 Nx=1               ; the pair's Vbe, smallest device for tens of uA
xqd2 x x vss vss npn13G2 Nx=1                   ; Qg's Vce
* The line is decoupled to vcc, so that it rises with the supply ramp ahead of Rline.
* Decoupled to vss it lagged the ramp, and the pair saw 1.41 V at tt when the reference came on.
xcline line vcc cap_cmim w=51.64u l=51.64u       ; 4 pF, twice the coupling caps that charge from the line

* STANDBY
* Rhold and Rbleed keep com near 0.43 vcc while the pair carries no current, in the ramp,
* before the reference and in standby, so that neither the pair nor Qg sees 1.5 V.
xrbleed com vss vss rppd w=0.5u l=77.3u          ; 40 kohm
xrhold vcc com vss rppd w=0.5u l=104.5u         ; 54 kohm, 20 uA with Rbleed, which leaves the standby current to the line

.ends mixer_core
