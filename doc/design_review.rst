Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the worst corner, and a second reading of the plan found three more cases. The table keeps each serious finding, its fix, and the run or test that covers it. Rows 16 to 21 are the findings of the review of the revised plan (its rows 13 to 18), which added the common return of the coil pair and the drawn core. Rows 22 to 25 are its rows 19 to 22, on the ground, the reference pins and standby. Rows 26 to 29 are its rows 23 to 26, on the mixer, whose figures come from the mixer's schematic with its estimated wire loads and, for row 28, from the chain with the LNA's extracted core. Results are from the ``.ci/run`` of commit 61f7beb on a fresh clone with an empty HOME, named in the README, which simulates the core from its Magic extraction with the schematic's lumped coils, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - 1
     - A two-Vbe cascode stack needs 1.9 V at slow_cold, so Q1 and Q4 saturate.
     - high
     - vb1 and vb2 are fed from vcc through rppd (150 ohm and 1 kohm) and decoupled beside their HBTs.
     - hg_gain and hg_noise at slow_cold
     - 19.7 dB and 2.78 dB at slow_cold
   * - 2
     - Q5 exceeds 1.5 V at the high-gain 1 dB point with a 70 to 100 ohm load.
     - high
     - Lout and the damping resistor return to vout, 0.15 V below vcc, and the collector sees about 90 ohm.
     - vce_swing at every corner
     - 1.31 V at tt, worst 1.41 V at fast_hot
   * - 3
     - The mirror reference HBT sits at 2 Vbe, above 1.5 V with no signal.
     - high
     - A diode-connected HBT above the reference holds it near one Vbe at any current.
     - vce_function; reference_ramp
     - 1.28 V and 1.19 V at tt
   * - 4
     - Ct blocks DC, so Q4 had no bias.
     - high
     - Mirror 2's ballast feeds Q4's base on the device side of Ct.
     - function_typical
     - 22.8 dB at tt
   * - 5
     - Low-gain IP1dB near -22 to -30 dBm, because the step is taken after Q1.
     - high
     - Q1 at 6 mA planned (5.6 mA reached), a capacitive tap into Q4.
     - lg_compression at every corner
     - -15.1 dBm at tt, worst -15.8 dBm at slow_cold
   * - 6
     - A MOS mode switch on vcc overstresses its oxide and cannot lift Q3's base.
     - high
     - HBT-only mode switch. low_gain sets a 10 uA current into Qm and Qk.
     - gain_step at every corner and mismatch sample; function bench mode changes
     - 14.0 dB at tt, 13.4 to 15.3 dB over the samples
   * - 7
     - Q3's grounded base shares charge with the cascode line at a mode change, and its junction sits 0.9 V reverse in high gain.
     - high
     - Q3's base is parked about 0.3 V below vb1, and stage 2 has its own line vb2.
     - vce_function; q3_park; function_typical after the return to high gain
     - 1.28 V; 0.35 V; 22.8 dB at tt
   * - 8
     - With a 1 ns supply ramp the cascode lines lag and Q2 and Q5 see 1.89 V.
     - medium
     - 20 ns ramp with the references after it. The line caps sit behind small resistors.
     - vce_function at fast_cold and fast_hot
     - 1.34 V and 1.38 V
   * - 9
     - A decoupling capacitor on the helper emitter leaves about 25 degrees of phase margin. Measured in place in the LNA, the loops had 11 degrees in low gain at slow_cold, where the park network loads line1 and the push path's gain rises.
     - medium
     - An 8 pF cap_cmim at the reference collector sets the dominant pole, with 400 ohm in series for a zero at 50 MHz, and 0.1 pF on the push switch's gate cuts the push path's gain at the crossover. The bias decoupling sits behind 1 kohm.
     - bias_loop on the eight loops in place in the whole LNA on the extracted core, both modes, 50 fF and 1 pF at the pins; ``make mirror-transients``
     - 74.1 degrees at tt, worst 66.0 at slow_cold; 57.9 to 73.3 over 30 mismatch samples at slow_cold, and the transients in the README
   * - 10
     - Resonator loads below 300 ohm give a loaded Q of 4.
     - medium
     - rppd shunts set each resonator's load. Since Rm damps the pair (row 21), the shunts are 3 kohm at n1 and 2.5 kohm at n2.
     - hg_gain at slow_hot and fast_cold
     - 16.6 dB and 26.0 dB
   * - 11
     - The cap_cmim corners move the zero by 5 %.
     - medium
     - Cc fixed at 57 fF with L = 140 pH and k = 0.36. Until Rm was added the zero was claimed here but absent, and the rejection came from roll-off alone (row 16).
     - rejection and the zero rows at every corner; the model's zero row and the fault cc_doubled
     - 55.4 dB at tt, worst 32.5 dB at fast_cold. Zero at 38.89 GHz at tt, 37.27 to 40.87 GHz over the corners. The model's zero 36.84 to 40.41 GHz; with Cc doubled it falls to 26.1 to 28.3 GHz and the fault is caught
   * - 12
     - A long compression sweep takes about 19 minutes over five corners.
     - medium
     - Sixteen 8 ns transients per corner.
     - CI wall time in the README
     - 2658 s for the whole ``.ci/run`` of commit 61f7beb, of which 625 s for the spec check of ``signoff/lna.toml``, 459 s for its four faults and 1493 s for the spec check of ``signoff/mixer.toml``
   * - 13
     - A strong signal in high gain takes Q5 above 1.5 V beyond the high-gain 1 dB point. Simulation showed Q2 worse, near 2 V at -10 dBm.
     - high
     - The high-gain sweep runs to the low-gain sweep's strongest input (-9 dBm). n1 and c5 rest 0.3 V and 0.15 V below vcc.
     - vce_swing; hg_overdrive_vce
     - 1.31 V at tt, worst 1.41 V at fast_hot; 1.40 V worst at fast_hot
   * - 14
     - An HBT current switch against a 0.6 V reference cannot conduct in high gain.
     - high
     - Grounded-emitter parking HBT biased from mirror 1, pulled off by a mirrored current from low_gain.
     - q3_park; gain_step
     - 0.35 V; 14.0 dB at tt
   * - 15
     - The mirror reference HBT exceeds 1.5 V while its reference current is partly up.
     - high
     - Diode-connected HBT in place of the collector resistor; a slow sweep of both references.
     - reference_ramp at every corner
     - 1.19 V at tt, worst 1.24 V at fast_cold

   * - 16
     - The zero search found no zero in high-gain S21 at any corner. The coils' series loss leaves a real residue in the pair's Y21 larger than what is left of its imaginary part near the zero.
     - high
     - A common return Rm between the joined coil ends and vcoil, four rppd of 21.7 ohm (5.4 ohm) at the core's ret port. A larger Ct (177 fF today) wins back the gain.
     - hg_zero_found and hg_zero_window at every corner; the lossy cases of ``tests/test_zero.py``; the fault rm_dropped
     - Found at every corner, 37.27 to 40.87 GHz; tests pass; the fault is caught by hg_zero_found
   * - 17
     - Estimated wire capacitors in ``bias_mirror.sp`` would be ideal elements in the core's LVS source.
     - high
     - ``bias_mirror.sp`` holds kit devices only. Its estimates moved to ``bias_mirror_wired.sp``, which only the mirror_ramp bench includes.
     - lvs in ``signoff/lna_core.toml``
     - match
   * - 18
     - With the core simulated from its layout, a fault patch to the schematic alone moves no figure.
     - high
     - A fault inside the core patches the schematic and the layout script and is rebuilt with ``make layout``.
     - the faults mode_inputs_swapped, rm_dropped and q3_short_emitter
     - caught by hg_gain (3.6 dB at slow_hot), hg_zero_found (no zero at any corner) and lvs (16 emitters against 17)
   * - 19
     - Magic extracts no inductance, and every pH of common-return route moves the zero and Rm, while emitter route uses up the low-gain S11 margin.
     - medium
     - The layout script prints the ret, e1 and e4 route lengths (9.7, 4.3 and 4.3 um). Estimates of 15, 5 and 5 pH stand in ``circuits/lna.sp``, and Rm, Cc, Lb, Cin and Le1 were re-set with them in place.
     - zero rows and lg_match at every corner on the extracted core
     - zero 38.89 GHz at tt; low-gain S11 -10.3 dB at tt, worst -9.35 dB at fast_cold
   * - 20
     - A model whose interstage leaves out Rm and the vcoil decoupling puts its S21 5 to 6 dB high and its zero in the wrong place.
     - medium
     - The model's pair carries its common branch and the decoupling as Z11 = r + sL + Zc and Z12 = sM + Zc, with Zc (Rm and the route) and the decoupling fitted from block simulations of the extracted core, and Rm's noise included. Since the mounting, the model also carries the straps, Cgg and the bounce of the core's vss on stage 1.
     - model_agreement and model_zero_window at every corner
     - 0.20 dB at tt, worst 0.21 dB at fast_cold; zero 38.46 GHz at tt
   * - 21
     - Rm and the larger Ct raised the noise figure past the 4.5 dB stretch at slow_hot, and the low shunts damped a pair that Rm already damps.
     - medium
     - Both shunts raised to 2 kohm, then re-set to 3 and 2.5 kohm on the mounted core.
     - hg_noise and hg_noise_stretch at every corner; hg_gain; hg_overdrive_vce
     - 2.63 dB at tt, worst 4.13 dB at slow_hot; 16.6 dB at slow_hot; 1.41 V worst at fast_hot
   * - 22
     - ngspice takes the net gnd as node 0 inside every subcircuit, so the IP's ground was perfect in every run and K read 900 to 4,300. With 20 pH and 0.1 ohm in every return, K fell to 0.67 at fast_cold, and with 50 pH the amplifier oscillated. With the coils returned on their own, the zero was lost and the step rose to 15.5 dB.
     - high
     - The ground is vss, and ``benches/mounting.sp`` puts the estimates in every RF bench and in the model's block decks. Stage 2 and the supply decoupling return on vss2, metal only with a strap of its own, and Cgg (4 pF) ties vss2 to vss at RF, because the extraction puts every net's substrate capacitance on vss. Each reference pin reaches its mirror through 1 kohm. Rm, Cc, the trims, Ct, Cin, Lb and Le1 were re-set on the mounted, extracted core.
     - hg_rollett, lg_rollett, hg_delta and lg_delta with the estimates and the four mount2x rows with twice them, at every corner; every locked row on the mounted, extracted core
     - K at least 3.34 in high gain and 10.0 in low gain with the estimates, 2.25 and 10.1 with twice them (fast_cold); abs(delta) at most 0.976; zero 37.27 to 40.87 GHz; step 13.3 to 15.3 dB over the corners and samples
   * - 23
     - The reference pins sit at two Vbe, 1.75 V at slow_cold with vcc at 1.71 V, so no source on the IP's own supply can feed them.
     - high
     - A follower helper puts the pin one Vgs below the mirror's line. The pin is about 0.9 V below vcc.
     - pin_headroom at every corner, read from the function bench after the references settle
     - 0.91 V at tt, worst 0.79 V at slow_cold (row at least 0.25 V)
   * - 24
     - The plan's sg13_lv NMOS helper sits with its source 0.9 V above the substrate, so its Vgs grows with body effect and the pin comes within 0.24 V of vcc at slow_cold.
     - high
     - Simulation showed the NMOS helper and its cascode over the 1.2 V rating from gate or drain to bulk, since their bulk is the substrate. The helper is an sg13_lv PMOS follower in its own n-well, tied to its source, so it has no body effect and no pair sees more than the line.
     - pin_headroom at slow_cold; function_mos at every corner
     - 0.79 V at slow_cold; 0.94 V at tt, worst 0.98 V at fast_hot
   * - 25
     - In standby the pin falls to 0 V while the helper's drain stays on vcc, 1.5 to 1.6 V across an sg13_lv device rated 1.2 V, and every reference ramp passes through that state.
     - high
     - With the PMOS helper the pin and its drain both sit near the line. The line's pull-up is a PMOS switch that Qs opens only when the helper runs short, through 12 kohm. Rkeep (34 kohm) holds the switch's drain within 1.1 V of vcc while it is off, and a divider holds Qs under 1.5 V.
     - standby_mos, standby_current and turn_on in the standby bench, function_mos and reference_ramp_mos at every corner; the fault rkeep_dropped
     - standby 0.96 V at tt, worst 1.03 V at fast_hot; 0.173 mA worst at fast_hot; turn-on 15 ns at tt, worst 23.5 ns at slow_cold; function 0.98 V and ramp 1.00 V worst at fast_hot; with Rkeep left out the standby row reads 1.57 to 1.66 V and the fault is caught
   * - 26
     - The mixer's conversion gain was budgeted twice too high, and 1 mA IF followers lost another 3.6 to 4.2 dB into 50 ohm and would clip on the LO ripple. The mixer came out near -1 dB, under its 0 dB row.
     - high
     - No followers: the loads drive the 100 ohm differential load. Qg (two Nx=8, 8.2 mA at tt) sits behind a lossy match, Gm from the EMF about 45 mS at tt, with 100 ohm loads and 0.2 pF IF capacitors.
     - gain_if_2ghz, gain_if_3p5ghz and gain_if_5ghz, compression and power in ``signoff/mixer.toml``, at every corner
     - tt 3.00, 2.50 and 1.94 dB at 2, 3.5 and 5 GHz IF, lowest 0.68 dB at 5 GHz at slow_hot; compression -8.0 dBm at tt, worst -8.6 dBm at slow_cold; power 16.0 mW at tt
   * - 27
     - In standby with the LO running, the pair's common node is left to the line and the LO, and the pair or Qg sees 1.5 to 1.9 V.
     - high
     - The common node has a bleed of 40 kohm to vss and a hold of 54 kohm to vcc. The base line is fed from vcc through 8 kohm and decoupled to vcc, so it is held up while the reference is off and rises with the supply ramp.
     - standby_vce, standby_mos and standby_current (the mixer bench's standby part with the LO on), vce and mos over the ramp, at every corner
     - standby Vce 1.16 V at tt, worst 1.25 V at fast_cold; standby sg13_lv pair 0.90 V worst at fast_hot; standby current 0.184 mA worst at fast_hot; ramp and tones 1.35 V and 1.02 V worst
   * - 28
     - The chain's gain row spans the band, but the planned chain bench swept a 28 GHz tone only, and the LNA's lowest in-band gain and the IF roll-off both fall at 29.5 GHz.
     - medium
     - The chain bench uses the mixer bench's three tones in both modes, then a 28 GHz sweep in low gain.
     - chain_gain_if_2ghz, chain_gain_if_3p5ghz and chain_gain_if_5ghz at every corner
     - 24.7, 25.3 and 24.8 dB at tt, lowest 17.0 dB at 5 GHz IF at slow_hot
   * - 29
     - An sg13_lv NMOS switching pair needs 0.73 to 0.86 V of Vgs at slow_cold or becomes so wide that its capacitance takes the 28 GHz current, so the HBT pair is the first candidate, with Qg into quasi-saturation at slow_cold.
     - high
     - An npn13G2 pair of fifteen Nx=1 per side, whose base line sits at two diode drops where vcc allows. At 1.71 V the line is set by its 8 kohm feed: with 16 kohm it fell to 1.10 V at slow_hot and Qg saturated, which cost 1.5 dB. The folded transconductor was not needed.
     - gain and noise rows at slow_cold and slow_hot; vce and strong_vce
     - gain 3.18, 2.63 and 2.01 dB at slow_cold and 1.89, 1.32 and 0.68 dB at slow_hot; noise estimate 8.7 dB at slow_cold and 10.3 dB at slow_hot; Vce 1.35 V worst (fast_cold), 1.33 V with the LO at -3 dBm (fast_cold)
   * - 30
     - A 0 dBm burst arriving in standby rang Q1 and Q4 to 1.51 V at fast_hot.
     - medium
     - 100 kohm holds c4 from vss2; Le1 is 20 pH.
     - standby_vce at every corner
     - 1.31 V at tt, worst 1.485 V at fast_hot

Every figure in the table comes from the extracted core, except the reference_ramp and reference_ramp_mos figures of rows 3, 15 and 25, which come from the mirror's schematic with its wire estimates, row 20's and the model's zero, which come from the model fitted on the extracted core at each corner, and rows 26 to 29, which come from the mixer's schematic.
