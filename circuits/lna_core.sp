* Drawn core of the two-range 28 GHz LNA
.include bias_mirror.sp

.subckt lna_core vcc vss vss2 in e1 n1 n2 ret e4 c5 vout out iref1 iref2 low_gain

* GROUNDS
* vss2 is a metal-only return with a strap of its own to the plane and no substrate tie,
* so every device's substrate stays on vss. Stage 2's bias and output decoupling and the
* supply decoupling return on it. On vss their current crossed the strap that also
* grounds the interstage, which closed a loop from stage 2 back into n1 and n2 and leaked
* Q3's low-gain current into Q4's input. In the extracted core every net also reaches vss
* through its wiring capacitance to the substrate, so Cgg joins the two grounds at RF and
* halves the strap inductance that the substrate and the interstage see.

* STAGE 1
xcin in b1 cap_cmim w=15.0u l=15.0u             ; 340 fF, series tuning with Lb, kept small so b1 charges within the supply ramp
xq1a c1 b1 e1 vss npn13G2 Nx=6                  ; 3 mA each, 0.5 mA per emitter, a third of peak-fT density for noise
xq1b c1 b1 e1 vss npn13G2 Nx=6
xrb1a line1 bias1 vss rppd w=0.5u l=1.69u       ; 1 kohm, isolates the line from the decoupling node
xcb1 bias1 vss cap_cmim w=11.55u l=11.55u       ; 0.2 pF, small so the line precharges within the supply ramp
xrb1b bias1 b1 vss rppd w=0.5u l=3.66u          ; 2 kohm ballast, 0.07 dB of noise

* CASCODE LINE VB1
xrvb1 vcc vb1 vss rppd w=4u l=2.04u             ; 150 ohm, 55 mV drop with the park current in high gain
xcvb1 vb1 vss cap_cmim w=36.51u l=36.51u        ; 2 pF beside Q2 and Q3

* CASCODE AND STEERING PAIR
* Base feeds scale inversely with emitter area, so both base drops match in low gain.
xrp2 vb1 b2 vss rppd w=0.5u l=8.09u             ; 4.25 kohm, Q3's 1 kohm scaled by 17/4
xcb2 b2 vss cap_cmim w=25.82u l=25.82u          ; 1 pF, keeps Q2's base grounded to 60 GHz
xrp3 vb1 b3 vss rppd w=0.5u l=1.65u             ; 1 kohm, 0.3 V park drop at 0.35 mA
xcb3 b3 vss cap_cmim w=36.51u l=36.51u          ; 2 pF, 1 ns mode change
xq2a n1 b2 c1 vss npn13G2 Nx=2                  ; area A, 1.5 mA per emitter in high gain
xq2b n1 b2 c1 vss npn13G2 Nx=2
* Q3 has 17 emitters against Q2's 4. At 28 GHz Q2 takes more than its DC share of
* the signal, so the step sits about 1 dB under 20 log(1 + 17/4).
xq3a vcc b3 c1 vss npn13G2 Nx=3                 ; ends and centre of the row at Nx=3, keeps it symmetric
xq3b vcc b3 c1 vss npn13G2 Nx=2
xq3c vcc b3 c1 vss npn13G2 Nx=2
xq3d vcc b3 c1 vss npn13G2 Nx=3
xq3e vcc b3 c1 vss npn13G2 Nx=2
xq3f vcc b3 c1 vss npn13G2 Nx=2
xq3g vcc b3 c1 vss npn13G2 Nx=3

* MODE SWITCH
* Qp parks Q3's base in high gain and Qc holds Qp's collector low, so neither
* sees more than 1.5 V when Qp is off at the fast corners. In low gain the
* pin current, mirrored by Qm and Qk, pulls Qp's base down. Qk is driven by a
* set current rather than hard, because a deeply saturated npn13G2 stops the
* transient at its first time point.
xrcs1 vcc vcasc vss rppd w=0.5u l=10.12u        ; 5.4 kohm, cascode line at 0.85 vcc
xrcs2 vcasc vss vss rppd w=0.5u l=57.42u        ; 30 kohm
xccs vcasc vss cap_cmim w=18.26u l=18.26u       ; 0.5 pF
xqc b3 vcasc park vss npn13G2 Nx=1
xqp park bp vss vss npn13G2 Nx=1                ; park current from mirror 1
xrbp line1 bp vss rppd w=0.5u l=111.27u         ; 58 kohm, sets the park current against mirror 1
xrin low_gain bk vss rppd w=0.5u l=76.7u        ; 40 kohm, 10 uA from a 1.2 V pin, 27 uA at vcc
xqm bk bk vss vss npn13G2 Nx=1
xqk bp bk vss vss npn13G2 Nx=1                  ; sinks 10 uA, 0.6 V below the line at Qp's base

* INTERSTAGE
xrcoil vcc vcoil vss rppd w=10u l=1.65u         ; 50 ohm, drops the coil tap 0.3 V to keep Q2 under 1.5 V in overdrive
xccoil vcoil vss cap_cmim w=51.64u l=51.64u     ; 4 pF, RF ground of both coils
xctr1 n1 vss cap_cmim w=9.15u l=9.15u           ; 127 fF trim, band set on the extracted core
xctr2 n2 vss cap_cmim w=8.75u l=8.75u           ; 116 fF trim
xcc n1 n2 cap_cmim w=6.12u l=6.12u              ; 57 fF bridge, zero near 39 GHz at tt on the extracted core
xrsh1 n1 vcoil vss rppd w=1u l=11.47u           ; 3 kohm, Rm sets most of the damping, so the shunts are kept quiet
xrsh2 n2 vcoil vss rppd w=1u l=9.47u            ; 2.5 kohm

* COMMON RETURN OF THE COIL PAIR
* Rm adds to Z21 and cancels the real residue that the coils' series loss leaves in Y21,
* so the pair keeps its transmission zero. Rm = 2kr/(1-k)^2 = 3.6 ohm with r = 2.05 ohm
* for the coils alone. The return route in lna.sp and the vss strap, which every return
* of the interstage crosses, add to Z21 too and move the best Rm up by about 0.1 ohm per pH.
xrm1 ret vcoil vss rppd w=20u l=1.40u           ; 21.7 ohm each, 5.4 ohm for the four, the middle of the range that keeps the zero at every corner and crossing
xrm2 ret vcoil vss rppd w=20u l=1.40u
xrm3 ret vcoil vss rppd w=20u l=1.40u
xrm4 ret vcoil vss rppd w=20u l=1.40u
xct n2 b4 cap_cmim w=10.80u l=10.80u            ; 177 fF tap, wins back the gain that Rm's damping costs

* STAGE 2
xq4 c4 b4 e4 vss npn13G2 Nx=10                  ; 5 mA, 0.5 mA per emitter
xrb4a line2 bias2 vss rppd w=0.5u l=1.69u       ; 1 kohm
xcb4 bias2 vss2 cap_cmim w=11.55u l=11.55u      ; 0.2 pF
xrb4b bias2 b4 vss rppd w=0.5u l=4.84u          ; 2.6 kohm ballast on the device side of Ct

* HOLDER OF C4
* In standby Q4 only leaks, so Q5 would leave c4 a leakage Vbe under vb2, near vcc, and
* a burst at rfin would then ring Q4's emitter from there. The holder's current sets Q5's
* Vbe instead. In use Q5 carries it beside Q4's 5 mA. It returns on vss2 with stage 2.
xrh4a c4 h4a vss rppd w=0.5u l=64u              ; 33 kohm each, 100 kohm for the three, 14 uA at fast_hot
xrh4b h4a h4b vss rppd w=0.5u l=64u
xrh4c h4b vss2 vss rppd w=0.5u l=64u

* CASCODE LINE VB2 AND OUTPUT
xrvb2 vcc vb2 vss rppd w=0.5u l=1.65u           ; 1 kohm, small drop keeps Q5's Vce low
xcvb2 vb2 vss2 cap_cmim w=36.51u l=36.51u       ; 2 pF beside Q5
xq5 c5 vb2 c4 vss npn13G2 Nx=5                  ; 1 mA per emitter, near peak fT
xrout vcc vout vss rppd w=10u l=1.05u           ; 30 ohm, drops the output tap 0.15 V to keep Q5 under 1.5 V in overdrive
xcvout vout vss2 cap_cmim w=36.51u l=36.51u     ; 2 pF, RF ground of Lout and the damping resistor
xrdamp c5 vout vss rppd w=2u l=1.35u            ; 210 ohm, with the match sets about 90 ohm at the collector
xcout c5 out cap_cmim w=6.93u l=6.93u           ; 72 fF, series arm of the output match

* BIAS
xriso1 iref1 pin1 vss rppd w=0.5u l=1.69u       ; 1 kohm, keeps the reference source's own capacitance off the core's ground at RF
xm1 vcc vss pin1 line1 line1 bias_mirror
xriso2 iref2 pin2 vss rppd w=0.5u l=1.69u       ; 1 kohm
xm2 vcc vss pin2 line2 line2 bias_mirror
xcdec vcc vss2 cap_cmim w=51.64u l=51.64u       ; 4 pF supply decoupling, takes Q3's current in low gain
xcgg vss2 vss cap_cmim w=51.64u l=51.64u        ; 4 pF, joins both grounds at RF, so the substrate and the interstage see both straps in parallel
.ends lna_core
