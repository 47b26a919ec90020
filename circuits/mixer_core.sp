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
* The kit draws an HBT's area mismatch once for each instance, 10 % whatever its Nx, and
* the pair's mismatch sets the LO leakage at rf. Each side is therefore ten Nx=1 devices,
* which leak about 10 dB less than one Nx=10.
xqsp1 ifp bp com vss npn13G2 Nx=1                ; 0.475 mA each, 2.9 ohm of emitter resistance per side switches harder than Nx=4
xqsp2 ifp bp com vss npn13G2 Nx=1
xqsp3 ifp bp com vss npn13G2 Nx=1
xqsp4 ifp bp com vss npn13G2 Nx=1
xqsp5 ifp bp com vss npn13G2 Nx=1
xqsp6 ifp bp com vss npn13G2 Nx=1
xqsp7 ifp bp com vss npn13G2 Nx=1
xqsp8 ifp bp com vss npn13G2 Nx=1
xqsp9 ifp bp com vss npn13G2 Nx=1
xqsp10 ifp bp com vss npn13G2 Nx=1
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

* IF LOADS
xrlp vcc ifp vss rppd w=20u l=5.89u              ; 80 ohm, the top of the range, since the gain rows are the tightest
xrln vcc ifn vss rppd w=20u l=5.89u
xclp ifp vss cap_cmim w=14.14u l=14.14u          ; 0.3 pF, pole near 15 GHz with 31 ohm, 0.2 dB off at 5 GHz and 5 dB off the LO
xcln ifn vss cap_cmim w=14.14u l=14.14u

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
* current, which costs no gain: it moved by 0.1 dB for a line from 1.1 to 1.65 V at
* slow_cold. Rline holds the line from vcc while the reference is off.
xrline vcc line vss rppd w=0.5u l=30.86u         ; 16 kohm, 36 uA in standby at fast_hot
xqd1 line line x vss npn13G2 Nx=1               ; the pair's Vbe, smallest device for tens of uA
xqd2 x x vss vss npn13G2 Nx=1                   ; Qg's Vce
* The line is decoupled to vcc, so that it rises with the supply ramp ahead of Rline.
* Decoupled to vss it lagged the ramp, and the pair saw 1.41 V at tt when the reference came on.
xcline line vcc cap_cmim w=51.64u l=51.64u       ; 4 pF, twice the coupling caps that charge from the line

* STANDBY
* Rhold and Rbleed keep com near 0.43 vcc while the pair carries no current, in the ramp,
* before the reference and in standby, so that neither the pair nor Qg sees 1.5 V.
xrbleed com vss vss rppd w=0.5u l=38.65u         ; 20 kohm
xrhold vcc com vss rppd w=0.5u l=52.27u          ; 27 kohm, 45 uA with Rbleed in standby at fast_hot

.ends mixer_core
