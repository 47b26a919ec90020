Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the worst corner, and a second reading of the plan found three more cases. The table keeps each serious finding, its fix, and the run or test that covers it. Results are from the ``.ci/run`` of a fresh clone of commit a32afec, which calls ``signoff run signoff/lna.toml``, on the schematic, unless a row names another run.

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
     - hg_gain_corners and hg_noise at slow_cold
     - 16.7 dB and 2.68 dB at slow_cold
   * - 2
     - Q5 exceeds 1.5 V at the high-gain 1 dB point with a 70 to 100 ohm load.
     - high
     - Lout and the damping resistor return to vout, 0.15 V below vcc, and the collector sees about 90 ohm.
     - vce_swing at every corner
     - 1.38 V at tt, worst 1.46 V at fast_cold (Q2)
   * - 3
     - The mirror reference HBT sits at 2 Vbe, above 1.5 V with no signal.
     - high
     - A diode-connected HBT above the reference holds it near one Vbe at any current.
     - vce_function; reference_ramp
     - 1.39 V and 1.25 V at tt
   * - 4
     - Ct blocks DC, so Q4 had no bias.
     - high
     - Mirror 2's ballast feeds Q4's base on the device side of Ct.
     - function_typical; Q4's emitter current printed by the function bench
     - 21.0 dB; 4.85 mA at tt
   * - 5
     - Low-gain IP1dB near -22 to -30 dBm, because the step is taken after Q1.
     - high
     - Q1 at 6 mA planned (5.6 mA reached), a capacitive tap into Q4.
     - lg_compression at every corner
     - -14.4 dBm at tt, worst -14.6 dBm at slow_cold
   * - 6
     - A MOS mode switch on vcc overstresses its oxide and cannot lift Q3's base.
     - high
     - HBT-only mode switch. low_gain sets a 10 uA current into Qm and Qk.
     - gain_step at every corner and mismatch sample; function bench mode changes
     - 12.1 dB at tt, 11.2 to 12.5 dB over the samples
   * - 7
     - Q3's grounded base shares charge with the cascode line at a mode change, and its junction sits 0.9 V reverse in high gain.
     - high
     - Q3's base is parked about 0.3 V below vb1, and stage 2 has its own line vb2.
     - vce_function; q3_park; function_typical after the return to high gain
     - 1.39 V; 0.36 V; 21.0 dB at tt
   * - 8
     - With a 1 ns supply ramp the cascode lines lag and Q2 and Q5 see 1.89 V.
     - medium
     - 20 ns ramp with the references after it. The line caps sit behind small resistors.
     - vce_function at fast_cold and fast_hot
     - 1.44 V and 1.43 V
   * - 9
     - A decoupling capacitor on the helper emitter leaves about 25 degrees of phase margin.
     - medium
     - An 8 pF cap_cmim at the reference collector sets the dominant pole, and the bias decoupling sits behind 1 kohm.
     - bias_loop with and without the bench's 1 pF
     - 72.7 degrees at tt, worst 61.3 at fast_cold
   * - 10
     - Resonator loads below 300 ohm give a loaded Q of 4.
     - medium
     - rppd shunts set each resonator's load (350 ohm on n1, 740 ohm on n2). n1 is kept low on purpose for case 13.
     - hg_gain_corners at slow_hot and fast_cold
     - 13.7 dB and 17.3 dB
   * - 11
     - The cap_cmim corners move the zero by 5 %.
     - medium
     - Cc fixed at 50 fF with L = 140 pH and k = 0.36 (zero near 38.7 GHz).
     - rejection at every corner
     - 31.9 dB at tt, worst 26.7 dB at fast_cold
   * - 12
     - A long compression sweep takes about 19 minutes over five corners.
     - medium
     - Sixteen 8 ns transients per corner.
     - CI wall time in the README
     - 222 s for the whole CI run, p1db 85 s at tt alone (``signoff sim``)
   * - 13
     - A strong signal in high gain takes Q5 above 1.5 V beyond the high-gain 1 dB point. Simulation showed Q2 worse, near 2 V at -10 dBm.
     - high
     - The high-gain sweep runs to the low-gain sweep's strongest input (-9 dBm). n1 and c5 rest 0.3 V and 0.15 V below vcc.
     - vce_swing; hg_overdrive_vce
     - 1.38 V at tt, worst 1.46 V at fast_cold
   * - 14
     - An HBT current switch against a 0.6 V reference cannot conduct in high gain.
     - high
     - Grounded-emitter parking HBT biased from mirror 1, pulled off by a mirrored current from low_gain.
     - q3_park; gain_step
     - 0.36 V; 12.1 dB at tt
   * - 15
     - The mirror reference HBT exceeds 1.5 V while its reference current is partly up.
     - high
     - Diode-connected HBT in place of the collector resistor; a slow sweep of both references.
     - reference_ramp at every corner
     - 1.25 V at tt, worst 1.31 V at fast_hot

The model bench is not built yet, so the model's extracted zero and its agreement row cover nothing today. The layout is not drawn, so no row has been judged on extracted transistors.
