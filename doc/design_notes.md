# Design notes

Each entry is a failure met while building the first circuit, with its cause and the fix that is now in the netlists. Figures name the run that showed them. Runs marked "standalone" were plain ngspice runs of the project's benches with the kit's corner libraries, outside signoff.

## Q2 above 1.5 V in high-gain overdrive
- Seen: with the coil tap on vcc and 1 kohm across each resonator, Q2 reached 1.98 V at -10 dBm in high gain (standalone transient at tt, ideal bias).
- Cause: stage 1 feeds about 250 ohm at n1, so a compressed Q1 swings n1 by about 1 V around vcc, while Q2's emitter sits one Vbe below vb1.
- Fix: the coil pair returns to vcoil, 50 ohm of rppd below vcc, so n1 sits 0.3 V lower, and 350 ohm across n1 lowers its impedance. Q2 peaked at 1.41 V at tt over the whole p1db sweep on the first committed cut (`signoff sim signoff/lna.toml p1db --corner tt` on commit 63f46bf).

## Q5 above 1.5 V in high-gain overdrive after the gain was raised
- Seen: with the tap Ct at 37 fF and 210 ohm at Q5's collector, Q5 reached 1.54 V at tt and 1.68 V at fast_cold at -9 dBm in high gain (standalone p1db).
- Cause: Q4's current is limited only by its own compression, and Q5's collector rested at vcc, one Vbe above its emitter.
- Fix: Lout and the damping resistor return to vout, 30 ohm of rppd below vcc. The collector rests 0.15 V lower and clips earlier. The peak fell to 1.37 V at tt and 1.43 V at fast_cold (standalone p1db).

## High-gain S21 under 11 dB at the hot corners
- Seen: the lowest in-band S21 was 9.2 dB at slow_hot and 9.9 dB at fast_hot, against 13.6 dB at tt (`signoff sim signoff/lna.toml sparam` at each corner on commit 63f46bf).
- Cause: the cap_cmim corners move every tuned node by about 5 % in frequency, the wcs HBT corner costs 2.5 dB and heat 1.5 dB, and the tap Ct at 20 fF threw away 15 dB ahead of Q4.
- Fix: Ct raised to 37 fF (low-gain IP1dB stays near -14 dBm), 740 ohm across n2, 210 ohm at Q5's collector, Lb 280 pH, Lout 420 pH, Cout 72 fF and the n1 trim 150 fF, found by a coordinate search on the lowest in-band S21 over tt, slow_hot and fast_hot with S11 held under -10 dB.

## Saturated switch device stops the transient
- Seen: every low-gain transient stopped with "Timestep too small; initial timepoint: trouble with xqk" (standalone p1db at tt). A lone npn13G2 Nx=1 held at 9 mV collector-emitter failed the same way, with and without self-heating.
- Cause: the first Qk was driven hard from low_gain through a divider and sat deep in saturation.
- Fix: low_gain feeds a diode-connected HBT through 40 kohm, and Qk mirrors its 10 uA. Qp's base is pulled 0.6 V below the line without driving Qk hard.

## Mode switch with its reference at 0.6 V
- The planned current switch could not conduct in high gain, because its reference side needs its emitters below gnd. It was never built. Qp, a grounded-emitter HBT biased from mirror 1, parks Q3's base and Qc holds Qp's collector low. Q3's base sits 0.36 V below Q2's at tt in the function bench (the CI run named in the README).

## Helper HBT at zero reference current
- Seen: with no reference current the helper is off and its emitter follows the line down, so it saw all of vcc, 1.89 V at fast_hot (standalone mirror_ramp). After a pull-up was added, the helper still reached 1.66 V at the end of the 20 ns supply ramp (standalone function at tt).
- Cause: the line charged through 54 kohm into 2 pF of bias decoupling, a 100 ns time constant.
- Fix: 27 kohm pull-up with a 12 kohm pull-down in the mirror, and 0.2 pF of bias decoupling, which is still 28 ohm at 28 GHz behind the 2 kohm ballast. The helper now peaks at 1.46 V at 1.89 V (standalone function).

## Loop gain with self-heating in AC
- Seen: Tian's method gave positive feedback at low frequency (phase of -180 degrees at 1 kHz) for the mirror loop.
- Cause: in ngspice's small-signal analysis the HBT self-heating network gives an Nx=1 device a negative output conductance (-78 uS where DC and transient give +100 uS).
- Fix: the mirror bench instantiates the mirror with selft=0. A transient current step with self-heating on shows the same first peak.

## Source resistor temperature in .noise
- Seen: a 10 dB pad read the wrong noise figure with its source resistor at `temp=16.85`.
- Cause: ngspice 45 takes an instance `temp` as an offset from 300.15 K for noise. A `{16.85-temper}` expression gave no noise at all.
- Fix: the noise bench uses a noiseless source resistor and the measurement reads F = 1 + (amplifier noise at the input) / (4 k 290 K Rs), which holds at every circuit temperature.

## Compression sweep 30 dB too weak
- Seen: the first p1db run never compressed.
- Cause: the EMF amplitude was written as sqrt(0.4e-3 P) instead of sqrt(0.4 P) for 50 ohm, P in mW.
- Fix: corrected in the bench. The measurement takes the input power from the source waveform itself, so no figure was affected.

## npn13G2 has no substrate tie of its own
- Seen: `python3 -m layout.rules $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds --cell npn13G2` printed "lu_b: no substrate tie for 1 N+ areas". The kit's deck would pass the same cell, because its ptap is any P+ Activ outside the wells.
- Cause: the device draws a P+ Activ ring without contacts around its collector contact, which is N+ Activ outside a well. An uncontacted ring ties nothing, so `layout/rules.py` counts only P+ Activ that holds a Cont.
- Fix: the core needs a contacted ptap1 within 20 um of every HBT collector contact. With a ptap1 15 um beside an Nx=1 device (`python3 tests/cases/kit_npn_ptap.py kit.gds 15`, then `python3 -m layout.rules kit.gds`) the script printed `lu_b_worst_um = 15.929`.
