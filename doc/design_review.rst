Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the worst corner, and a second reading of the plan found three more cases. The table keeps each serious finding, its fix, and the run or test that covers it. Rows 16 to 21 are the findings of the review of the revised plan (its rows 13 to 18), which added the common return of the coil pair and the drawn core. Results are from the ``make check`` of commit a148338 named in the README, which simulates the core from its Magic extraction with the schematic's lumped coils, unless a row names another run. The mirror loop (row 9) is simulated on the mirror's schematic.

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
     - 17.5 dB and 2.95 dB at slow_cold
   * - 2
     - Q5 exceeds 1.5 V at the high-gain 1 dB point with a 70 to 100 ohm load.
     - high
     - Lout and the damping resistor return to vout, 0.15 V below vcc, and the collector sees about 90 ohm.
     - vce_swing at every corner
     - 1.30 V at tt, worst 1.41 V at fast_hot
   * - 3
     - The mirror reference HBT sits at 2 Vbe, above 1.5 V with no signal.
     - high
     - A diode-connected HBT above the reference holds it near one Vbe at any current.
     - vce_function; reference_ramp
     - 1.41 V and 1.25 V at tt
   * - 4
     - Ct blocks DC, so Q4 had no bias.
     - high
     - Mirror 2's ballast feeds Q4's base on the device side of Ct.
     - function_typical
     - 21.4 dB at tt
   * - 5
     - Low-gain IP1dB near -22 to -30 dBm, because the step is taken after Q1.
     - high
     - Q1 at 6 mA planned (5.6 mA reached), a capacitive tap into Q4.
     - lg_compression at every corner
     - -14.2 dBm at tt, worst -14.6 dBm at slow_cold
   * - 6
     - A MOS mode switch on vcc overstresses its oxide and cannot lift Q3's base.
     - high
     - HBT-only mode switch. low_gain sets a 10 uA current into Qm and Qk.
     - gain_step at every corner and mismatch sample; function bench mode changes
     - 13.0 dB at tt, 12.5 to 13.8 dB over the samples
   * - 7
     - Q3's grounded base shares charge with the cascode line at a mode change, and its junction sits 0.9 V reverse in high gain.
     - high
     - Q3's base is parked about 0.3 V below vb1, and stage 2 has its own line vb2.
     - vce_function; q3_park; function_typical after the return to high gain
     - 1.41 V; 0.35 V; 21.4 dB at tt
   * - 8
     - With a 1 ns supply ramp the cascode lines lag and Q2 and Q5 see 1.89 V.
     - medium
     - 20 ns ramp with the references after it. The line caps sit behind small resistors.
     - vce_function at fast_cold and fast_hot
     - 1.46 V and 1.46 V
   * - 9
     - A decoupling capacitor on the helper emitter leaves about 25 degrees of phase margin.
     - medium
     - An 8 pF cap_cmim at the reference collector sets the dominant pole, and the bias decoupling sits behind 1 kohm.
     - bias_loop with and without the bench's 1 pF
     - 72.7 degrees at tt, worst 61.3 at fast_cold
   * - 10
     - Resonator loads below 300 ohm give a loaded Q of 4.
     - medium
     - rppd shunts set each resonator's load. Since Rm damps the pair (row 21), both shunts are 2 kohm.
     - hg_gain at slow_hot and fast_cold
     - 14.3 dB and 24.2 dB
   * - 11
     - The cap_cmim corners move the zero by 5 %.
     - medium
     - Cc fixed at 55 fF with L = 140 pH and k = 0.36. Until Rm was added the zero was claimed here but absent, and the rejection came from roll-off alone (row 16).
     - rejection and the zero rows at every corner; the model's zero row and the fault cc_doubled
     - 51.4 dB at tt, worst 34.2 dB at fast_cold. Zero at 38.70 GHz at tt, 37.04 to 40.65 GHz over the corners. The model's zero 37.04 to 40.62 GHz; with Cc doubled it falls to 26.3 to 28.7 GHz and the fault is caught
   * - 12
     - A long compression sweep takes about 19 minutes over five corners.
     - medium
     - Sixteen 8 ns transients per corner.
     - CI wall time in the README
     - 358 s for the whole ``make check`` of commit a148338, of which 178 s for the spec check of ``signoff/lna.toml``
   * - 13
     - A strong signal in high gain takes Q5 above 1.5 V beyond the high-gain 1 dB point. Simulation showed Q2 worse, near 2 V at -10 dBm.
     - high
     - The high-gain sweep runs to the low-gain sweep's strongest input (-9 dBm). n1 and c5 rest 0.3 V and 0.15 V below vcc.
     - vce_swing; hg_overdrive_vce
     - 1.30 V at tt, worst 1.41 V at fast_hot; 1.36 V worst at slow_cold
   * - 14
     - An HBT current switch against a 0.6 V reference cannot conduct in high gain.
     - high
     - Grounded-emitter parking HBT biased from mirror 1, pulled off by a mirrored current from low_gain.
     - q3_park; gain_step
     - 0.35 V; 13.0 dB at tt
   * - 15
     - The mirror reference HBT exceeds 1.5 V while its reference current is partly up.
     - high
     - Diode-connected HBT in place of the collector resistor; a slow sweep of both references.
     - reference_ramp at every corner
     - 1.25 V at tt, worst 1.31 V at fast_hot

   * - 16
     - The zero search found no zero in high-gain S21 at any corner. The coils' series loss leaves a real residue in the pair's Y21 larger than what is left of its imaginary part near the zero.
     - high
     - A common return Rm between the joined coil ends and vcoil, four rppd of 19.6 ohm (4.9 ohm) at the core's ret port. Ct at 96 fF wins back the gain.
     - hg_zero_found and hg_zero_window at every corner; the lossy cases of ``tests/test_zero.py``; the fault rm_dropped
     - Found at every corner and in all 30 samples, 37.04 to 40.65 GHz; tests pass; the fault is caught by hg_zero_found
   * - 17
     - Estimated wire capacitors in ``bias_mirror.sp`` would be ideal elements in the core's LVS source.
     - high
     - ``bias_mirror.sp`` holds kit devices only. Its estimates moved to ``bias_mirror_wired.sp``, which only the mirror benches include.
     - lvs in ``signoff/lna_core.toml``
     - match
   * - 18
     - With the core simulated from its layout, a fault patch to the schematic alone moves no figure.
     - high
     - A fault inside the core patches the schematic and the layout script and is rebuilt with ``make layout``.
     - the faults mode_inputs_swapped, rm_dropped and q3_short_emitter
     - caught by hg_gain (1.9 dB at slow_hot), hg_zero_found (no zero) and lvs (16 emitters against 17)
   * - 19
     - Magic extracts no inductance, and every pH of common-return route moves the zero and Rm, while emitter route uses up the low-gain S11 margin.
     - medium
     - The layout script prints the ret, e1 and e4 route lengths (9.3, 4.3 and 4.3 um). Estimates of 15, 5 and 5 pH stand in ``circuits/lna.sp``, and Rm, Cc, Lb, Cin and Le1 were re-set with them in place.
     - zero rows and lg_match at every corner on the extracted core
     - zero 38.70 GHz at tt; low-gain S11 -15.7 dB at tt, worst -12.9 dB at slow_hot
   * - 20
     - A model whose interstage leaves out Rm and the vcoil decoupling puts its S21 5 to 6 dB high and its zero in the wrong place.
     - medium
     - The model's pair carries Rm and the decoupling as Z11 = r + sL + Rm + Zdec and Z12 = sM + Rm + Zdec, with r, Rm and Zdec fitted from block simulations of the extracted core, and Rm's noise included.
     - model_agreement and model_zero_window at every corner
     - 0.20 dB at tt, worst 0.37 dB at slow_hot; zero 38.68 GHz at tt
   * - 21
     - Rm and the larger Ct raised the noise figure past the 4.5 dB stretch at slow_hot, and the low shunts damped a pair that Rm already damps.
     - medium
     - Both shunts raised to 2 kohm.
     - hg_noise and hg_noise_stretch at every corner; hg_gain; hg_overdrive_vce
     - 2.76 dB at tt, worst 4.34 dB at slow_hot; 14.3 dB at slow_hot; 1.36 V worst at slow_cold

Every figure in the table except row 9's comes from the extracted core, and row 20's and the model's zero come from the model fitted on it at each corner.
