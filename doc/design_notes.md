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
- Fix: the mirror bench turns self-heating off (selft=0) in every HBT of its decks. A transient current step with self-heating on shows the same first peak. In the bench that measures the loops in place (see 'Mirror loops ringing in place in low gain'), self-heating on turned the loop gain at 1 kHz negative at fast_cold and fast_hot, and with it off the margins at tt moved by 0.1 degree or less.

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

## Zero claimed but absent
- Seen: the netlist and the plan placed the interstage zero near 38.5 GHz, and the rejection row passed at every corner, yet the zero search in the sparam measurement found no zero in high-gain S21 at any corner or mismatch sample. The rejection (26.7 dB worst, fast_cold, in the `.ci/run` of commit a32afec) came from the roll-off of both matches alone.
- Cause: the zero was worked out for lossless coils. The series loss of the Q = 12 coils (2.05 ohm for 140 pH) leaves a real part of about -2kr/(w^2 L^2 (1-k^2)^2) in the pair's Y21, larger than what is left of the imaginary part near fz, so S21 only dips. Nothing judged the zero, so the claim stood on a passing row that did not depend on it.
- Fix: a common return Rm between the joined coil ends and vcoil cancels that real part (Rm = 2kr/(1-k)^2 for the coils alone). Two project rows now hold at every corner: `hg_zero_found` (a zero between 32 and 50 GHz) and `hg_zero_window` (35 to 43 GHz). The measurement prints 0 GHz when it finds none, so the window row fails as well. `tests/test_zero.py` shows that the Q = 12 pair has no zero in S21, that the computed Rm restores it within 1 % of the lossless frequency, and that half or twice that Rm does not.

## Zero lost at the fast corners with the return route
- Seen: once 15 pH of common-return route was entered in `lna.sp`, Rm at 3.6 ohm left the zero only just deep enough to count. The search missed it at fast_hot in six of eight input-match trials (`signoff sim signoff/lna.toml sparam` at each corner on working copies of commit 8143cbe with the route estimates).
- Cause: the route adds jwL to Z21 as Rm adds its resistance, which moves the Rm that cancels the residue up by about 0.1 ohm per pH. The bcs rppd corner then takes another 10 % off Rm.
- Fix: Rm at 4.9 ohm (four rppd of 19.6 ohm), the value that gave the deepest zero at the worst corner, and Cc at 55 fF to put the zero at 38.9 GHz at tt. On the extracted core the search finds it at every corner (37.0 to 40.7 GHz) and in all 30 mismatch samples at tt, in the `.ci/run` of commit ce7749e.

## Gain step close to its lower limit
- Seen: with the interstage re-tuned, the gain step was 11.5 dB at slow_cold and 12.0 dB at tt, and the mismatch samples in the `.ci/run` of a32afec reached 0.9 dB below the nominal step.
- Cause: at 28 GHz Q3 carried 3.28 times Q2's signal current against 3.52 times its DC current, and Q1's output current was 0.75 dB higher in low gain, whose load is lower (small-signal run at tt with sense sources on Q2 and Q3 in a copy of the deck). The step therefore sat 1.1 dB under 20 log(4.5).
- Fix: Q3's two end units and its centre unit at Nx=3, 17 emitters against Q2's 4, and Q2's base feed scaled to 4.25 kohm. The step is 12.6 to 13.6 dB over the corners on the schematic (`signoff sim` of sparam at each corner on the merge of commit 85410f4), and 12.4 to 13.4 dB over the corners and 12.5 to 13.8 dB over the mismatch samples on the extracted core (the `.ci/run` of commit ce7749e).

## Input match off centre with the estimates in place
- Seen: low-gain S11 was -8.5 dB at fast_cold with the route and mounting estimates in place (`signoff sim signoff/lna.toml sparam --corner fast_cold` on a working copy), because the input's series resonance sat at 33 GHz in high gain and 38 GHz in low gain. Re(Zin) was 52 to 60 ohm there, so the emitter route was not the cause.
- Cause: Lb and Cin were chosen before Ct, the estimates and the mode-dependent Miller capacitance moved the resonance. Low gain loads Q1's collector less, so its input is more capacitive.
- Fix: Lb 350 pH, Cin 500 fF and Le1 32 pH (the e1 route adds 5 pH). The worst S11 on the schematic is -11.9 dB in high gain (slow_hot) and -12.2 dB in low gain (fast_cold), from `signoff sim` of sparam at each corner on the merge of commit 85410f4.

## Helper HBT Vce with a larger input capacitor
- Seen: with Cin at 700 fF the function bench's largest Vce was 1.475 V at fast_cold and 1.476 V at fast_hot, at the helper HBT of mirror 1 (working copy, `signoff sim signoff/lna.toml function` at each corner).
- Cause: Cin hangs on Q1's base, which line1 charges through 3 kohm during the 20 ns supply ramp. A larger Cin slows that charge, so the helper's emitter lags vcc for longer.
- Fix: Cin at 500 fF with a larger Lb. The helper peaked at 1.446 V at fast_cold on the working copy.

## Substrate ties of the redrawn core
- Seen: with the current sizes drawn, `make rules` gave `lu_b_worst_um = 30.085` with four N+ areas too far from a tie: the collectors of Q1a at the top of the Q1 column, Q3a at the left end of the row, Qc in the mode switch and Q5.
- Cause: the first cut placed ties only where a ground plate was close (along Cb3's top edge, under Q1b, by mirror 1, Qm and Cb4). The ends of the long HBT groups were left more than 20 um from all of them, and npn13G2's own ring has no contacts.
- Fix: a tie under Q3a on a Metal3 line to the tie under Q1b, which also covers Q1a, a tie left of Qc over Cb3's bottom plate, and a second tie beside Cb4 at its lower corner for Q5. Every tie is stacked to a ground plate. The worst distance is now 17.92 um.

## Spacing errors after the size changes
- Seen: the first DRC run with the sizes read from the decks failed M2.b once (0.21 um, vcoil feeds) and TM1.b twice (corner to corner, bias1 route against the vb1 stack). LVS already matched.
- Cause: the placement follows the device sizes. Ctr1 and Ctr2 now differ in height, so the two shunt resistors hung under them at different levels and their Metal2 feeds to the vcoil spine formed a notch. Cin grew from 16.33 to 18.2 um and moved Rb1b and Cb3 right, which brought the bias1 TopMetal1 route within 1.53 um of the vb1 stack.
- Fix: both shunt resistors are placed at one level under the lower trim capacitor, and the vb1 stack is drawn 1.64 um wide and 0.8 um lower.

## Mirror probes lost on the extracted core
- Seen: once `lna_core` had its layout key in `signoff/lna.toml`, the function and p1db benches gave no value at any corner, and ngspice stopped with "no writable vector found" (`signoff run signoff/lna.toml` on the tree of commit 9b97323).
- Cause: Magic's flat extraction names the mirror's reference net `xm1_ref` where the schematic gives `xm1.ref`, so the probes on `xdut.xcore.xm1.ref` found no vector. Nets of the core itself keep their names.
- Fix: both benches probe `xm1_ref` and `xm2_ref`, the names of the extracted core that every row now simulates.

## spicelib's RawRead in place of our raw reader
- Tried: spicelib 1.6.4 from PyPI, `RawRead(path, dialect="ngspice")` and then `get_trace` on every trace, on the files that `tests/test_rawfile.py` builds from `tests/cases/pad_sp.sp` (binary `sparam_hg.raw` and ASCII `sparam_hg_ascii.raw`). The cases were the test's missing file, its cuts at 0.5 and 0.999 of the file and its four garbled header lines, each on both forms, and then cuts inside the header and an empty file. The trial script was kept outside the repository.
- Seen: every case of the tests was refused with an exception. A cut binary file was refused only at the first `get_trace`, because RawRead reads the data lazily, and its constructor reported 19 traces and 691 points for the half file.
- Seen: an empty file and either form cut inside its header (the first 300 or 601 bytes) were accepted. RawRead raised nothing, logged "End of file reached while reading the header" and returned an object with no traces and `nPoints` 0. `measure/rawfile.py` refuses all three ("is empty", "variable list ends early", "header ends early").
- Decision: an empty file and a file cut inside its header are truncated files, so `tests/test_rawfile.py` now demands that both are refused, and spicelib passes both. We keep `measure/rawfile.py`, and spicelib is not a requirement.

## Ground mounting estimate without effect
- Seen: `benches/mounting.sp` put 20 pH and 0.1 ohm between the IP's net gnd and node 0, and no figure moved with it. A three-resistor deck in ngspice 45 showed that net gnd is node 0, also when it is a subcircuit's port or a net inside it.
- Cause: ngspice takes gnd as a name of the ground node everywhere, and the extracted core named its ground gnd, so no element could sit between the core's ground and node 0. Every figure up to commit 4c30de8 saw a perfect ground, and K read 900 to 4,300.
- Fix, first: the two dead lines were removed and the datasheet said that the ground was ideal.
- Fix, now: the IP's ground is vss in every circuit, on the layout's label and in the benches, and node 0 is only the bench's plane. `benches/mounting.sp` acts in every RF bench and in the model's block decks. The next five notes are what it showed.

## Layout builds of the planted faults broke each other
- Seen: `signoff run signoff/lna.toml --only faults` on the tree of commit 4d09bad reported that the fault rm_dropped was no catch, because its build failed. `layout/lna_core.py` stopped at the import of the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'".
- Cause: the kit's library writes a preprocessed copy of one module to a fixed name in the temporary folder and deletes it after the import. Two builds at once (the faults are built in parallel, and a `make layout` ran beside them) delete each other's copy.
- Fix: the layout script points Python's temporary folder at a folder of its own before the import and removes it at exit. The drawn core is unchanged.

## The pair's Y21 keeps a shallow dip without Rm
- Seen: the first test of the model's zero search expected no zero in the Y21 of the lossy pair without a common return, and found one at 38.8 GHz, 10 dB deep with a phase turn of 140 degrees (`tests/test_model.py`, first version).
- Cause: the coils' loss leaves a real residue in Y21 that fills the zero, but the pair alone still dips by about 10 dB. In the LNA's S21 the tanks and the stages' own slopes hide that dip, which is why the sparam bench found no zero before Rm was added.
- Fix: the test now asks that the computed Rm deepens the dip by more than 20 dB and brings it within 3 % of the lossless zero. The model's zero row does not tell whether Rm is present, and the fault rm_dropped stays with hg_zero_found on the transistors.

## Stage 2's return through the interstage's ground
- Seen: with the ground renamed and the estimates in place (core vss 20 pH and 0.1 ohm, each emitter coil 5 pH on its own path), the extracted core of commit 81a399b found no interstage zero at any corner, the rejection fell to 14.0 dB at slow_hot (row 15 dB) and the gain step rose to 15.7 dB at tt. With twice the estimates K fell to 0.78 at tt and 0.54 at fast_cold and low gain came out above high gain (`signoff sim` of sparam and of a copy with `mount=2`).
- Cause: every decoupling capacitor returned to the one core vss, so the output stage's return current (through Cvout, Cvb2 and the supply decoupling) and the interstage's shared the 20 pH strap. That closed a loop from stage 2 back into n1 and n2, and in low gain it leaked Q3's current, which the supply decoupling returns, into Q4's input. On schematic copies with twice the estimates, moving only Cvout to an ideal ground raised K from 0.69 to 4.6 at tt, and moving Cvb2, Cvout and Cdec together raised it to 11.5. Moving the cascode bases' decoupling to an ideal ground made K worse, so their base inductance was not the cause.
- Fix: a second core ground vss2, metal only with a strap of its own, carries Cdec, Cb4, Cvb2 and Cvout. Returning the cascode bases to Q1's emitter instead gave K of 36 in the sparam bench but a self-sustained oscillation at 104 to 114 GHz in a short transient, above the 1 to 60 GHz range of the K rows, because Le1 then sat in the base loop. That variant was dropped.

## Zero borrowed from the reference source
- Seen: the first cut with vss2 kept its zero (38.6 GHz at tt, schematic) and 43.5 dB of rejection. With the bench's 1 pF on each reference pin changed to 0.3 pF the zero vanished and the rejection fell to 14.0 dB at tt, under its 15 dB row, and with 3 pF the zero moved to 40.2 GHz (`signoff sim` of sparam at tt, slow_hot and fast_cold on schematic copies).
- Cause: each mirror's 8 pF pin capacitor and the bench's 1 pF on the pin form a path from vss to the plane that bypasses the strap. With the strap they made vss resonate near 24 GHz, above which vss looked capacitive and cancelled the strap's inductance in the pair's common return. The interstage was tuned on a capacitance that belongs to whatever source feeds the pins.
- Fix: each pin reaches its mirror through 1 kohm of rppd, which leaves the source's capacitance no say at RF, and the interstage was re-set with the strap in the pair's common return (next note).

## Substrate coupling through the core's ground
- Seen: the redrawn core with vss2 and the isolated pins gave K of 0.57 at fast_cold in high gain on its extraction, and 0.22 with twice the estimates, where the schematic gave 5.3. High-gain S12 was 10 dB higher than on the schematic, and a floor of about -5 dB in S21 from 40 to 50 GHz filled the zero (`signoff sim` of sparam on the extracted core of commit eacd639).
- Cause: the extraction puts every net's wiring capacitance to the substrate on vss, whose only path to the plane is its 20 pH strap. Q5's collector (9.5 fF) and Q1's base (9.3 fF) were the largest contributors: with all capacitance to vss removed from the extracted netlist K rose to 4.2, with either of those two alone removed to 1.2. The strap's inductance set the loop: 10 pH gave K = 2.8 and 5 pH gave 7.4 (scratch runs of the extracted netlist at fast_cold).
- Fix: Cgg, 4 pF of cap_cmim between vss2 and vss inside the core, puts both straps in parallel at RF while vss2 stays without a substrate tie. With the interstage and input match re-set on the extracted core with Cgg in place, K is at least 3.3 with the estimates and 2.2 with twice them at every corner (see the README for the run). Shielding or reorienting the input capacitor did not help: moving Cin's bottom-plate capacitance from b1 to the other plate left K at 0.53.

## Q1 above 1.5 V in standby with a strong tone
- Seen: with both references at 0 A and a 0 dBm tone at rfin, Q1 reached 1.57 V at fast_hot and 1.56 V at fast_cold on the extracted core with Le1 at 28 pH and Cin at 420 fF (`signoff sim` of standby). Without the tone it sat at 1.39 V.
- Cause: Q1 is off in standby, so its collector rises to about a Vbe below vb1, which sits on vcc. The tone drives Q1's base from -0.4 to +1.06 V, the current pulses of each peak ring Q1's emitter through Le1 down to -0.38 V, and the rectified supply current bounces vcc. On scratch runs of the extracted netlist, a two-diode clamp from c1 to vss held the quiet collector at 1.33 V but left the tone case at 1.57 V, a wider PMOS helper gave 1.56 V, 4 pF more supply decoupling 1.56 V, and a 15 kohm pull-down on line1 1.46 V, but the pull-down took the push's capacity and the pins rose above vcc in the function bench.
- Fix: a shorter Le1 (24 pH) and a smaller Cin (340 fF) with Lb at 342 pH, which shortens the ring and detunes the input in standby. The worst became 1.48 V at fast_hot with the standby bench of that time, whose tone was on through the supply ramp (see "A 0 dBm burst arriving in standby"), and the high-gain S11 and the noise figure at slow_hot stay met.

## A 0 dBm burst arriving in standby
- Seen: with the standby bench's tone arriving 10 ns after vcc had settled and rising over 2.5 ns, Q1 reached 1.513 V and Q4 1.509 V at fast_hot, 2.6 ns after the tone arrived, on the extracted core of commit 595f270 (`signoff sim` of standby at fast_hot and fast_cold; fast_cold gave 1.468 V). With the tone on through the supply ramp, as the bench had it, fast_hot gave 1.481 V.
- Cause: in standby Q1 and Q4 only leak, so each collector sits a leakage Vbe under its cascode's base, near vcc (Q1 1.41 V and Q4 1.38 V before the burst at fast_hot), and each base sits at its line, about 0.49 V. The burst drives both stages into class C from there. Until the bases self-bias down over the first few ns, the current pulses ring each emitter to -0.33 V through its coil. Once settled, with 9 mA of rectified supply current, the followers hold c1 near 1.18 V and Q1 stays at 1.48 V, Q4 at 1.45 V.
- Fix: three rppd in series, 100 kohm, hold c4 from vss2, so that Q5 carries 14 uA in standby and c4 sits 0.1 V lower, and Le1 goes from 24 to 20 pH, which shortens Q1's ring. Drawn and re-extracted, in the `.ci/run` of commit 61f7beb the worst is 1.485 V (Q1, fast_hot) and the standby current at most 0.173 mA. Against the run of commit 500e0c3 the worst high-gain S11 moved from -10.2 to -9.6 dB (fast_cold) and the worst noise figure from 4.18 to 4.13 dB (slow_hot).
- Tried on scratch copies of the extracted netlist at fast_hot, each leaving the burst's peak over 1.5 V or costing the standby current: (1) the same holder on c1: quiet c1 fell from 1.41 to 1.32 V, but the peak stayed at 1.515 V, because in the tone's state the followers hold c1 anyway. (2) Both helper PMOS twice as wide, to hold the lines 50 mV lower: Q1 1.486 V, but Q4 1.563 V, because Q4 then leaks less and c4 rises. With holders on both collectors as well: 1.488 V, and 0.206 mA before the burst. (3) Q1's ballast 1 kohm instead of 2 kohm: 1.490 V for Q1, but Q4 unchanged. (4) Q1's ballast 5 kohm: 1.525 V. (5) 150 fF from c1 to vss: 1.502 V for Q1 and 1.516 V for Q4.

## The holder's route in a fault build, and the loop bench's operating point
- Seen: in the `.ci/run` of commit 1951c5d two checks failed. (1) The planted fault cc_doubled was not caught: the model bench found no cap_cmim between b4 and n2, because the fault's extracted nets kept Magic's own names. Its layout failed LVS, with c4 merged into mirror 2's base. (2) The mirror bench at slow_hot stopped: ngspice found no operating point in high gain, so bias_loop had no value there.
- Cause: (1) the holder's route to c4 ran on Metal3 at a fixed height, and mirror 2's Metal3 base run sits a fixed distance from mirror 2's rppd, which move down with Cvcoil when Cc grows (1.6 um in that fault). (2) The holder added a DC path that the operating-point search of the loop deck did not settle; without the holder the same deck converged only after gmin stepping had failed.
- Fix: (1) the route is on Metal2, which nothing else uses in that band. Each of the five layout faults, rebuilt, passes DRC, and LVS matches except for q3_short_emitter, whose fault is the mismatch; cc_doubled's model zero then reads 27.1 GHz at tt. (2) The loop deck carries `.option rshunt=1e12`; at tt, slow_cold, fast_cold and fast_hot the margins read as in that run to 0.01 degree (`signoff sim` of the mirror bench).

## NMOS helper against the rating of its bulk
- Seen: the plan's sg13_lv NMOS helper (W = 100 um) and cascode with its gate on vcc put 1.41 V between the helper's gate and bulk in use at slow_cold, 1.66 V between its drain and bulk in standby at fast_hot, and vcc between the cascode's gate or drain and its bulk at every corner (scratch deck, plain ngspice).
- Cause: sg13_lv NMOS has no isolated well among our devices, so its bulk is the substrate at vss. Any NMOS whose source is the line (0.8 to 0.93 V) needs its gate above 1.2 V.
- Fix: the helper is an sg13_lv PMOS follower in its own n-well, tied to its source, so the pin sits one Vgs below the line.

## Pull-up of the PMOS helper in standby
- Seen: with the PMOS follower and a plain 20 kohm pull-up on the line, the IP drew 254 uA in standby at fast_hot, against 0.2 mA (scratch copy of the function bench with both references held at 0 A, schematic).
- Cause: the pull-up must feed up to about 41 uA at slow_hot in low gain, and in standby the helper sinks all of it, about twice as much at 1.89 V.
- Fix: Qs senses the helper's current in Rs and opens a PMOS switch that pushes the line through Rpu only when the helper runs short. Rkeep holds the switch's drain within 1.1 V of vcc while it is off.

## Mirror without a DC path to its pin
- Seen: the mirror bench gave |T| = 0.002 at 1 kHz, and its operating point settled with the pin at 49.8 V (schematic, tt).
- Cause: the pin's only load was the helper's gate and Qr's collector, so with the reference source's 100 kohm it had no defined operating point.
- Fix: Qlim, a diode-connected HBT from the pin to the line, holds the pin within a Vbe of the line. It is off in use.

## Qs above 1.5 V during the reference ramp
- Seen: Qs reached 1.55 V at tt and 1.59 V at fast_hot in the mirror_ramp bench (schematic).
- Cause: with the push off, nothing held Qs's collector below vcc.
- Fix: the divider Rg and Rgd1 to Rgd3 from vcc to sense holds Qs under 0.75 (vcc - sense), 1.42 V at most.

## Turn-on figure hidden by an unsettled run
- Seen: with Rkeep left out (the planted fault), the standby bench's measurement stopped because the gain had not settled in the final window, so the standby rows showed no value at all, the sg13_lv row included.
- Cause: one undecided figure voided every figure of the run.
- Fix: `measure/standby.py` leaves out only the turn-on figure, with its reason, so its row fails as unmeasured and the stress figures are still judged. The fault now reads 1.56 to 1.65 V on the sg13_lv row.

## Mirror base shorted to vss in the redrawn core
- Seen: LVS of the first redraw merged both mirrors' base nets into vss.
- Cause: mirror 2's Metal2-to-Metal5 stack on Qr's emitter sat at the height of the base's Metal3 run.
- Fix: the stack moved above that run, and the tie line got its own height.

## vss port on nothing after the tie was drawn
- Seen: LVS split vss into two nets once Cgg was placed between Cp1 and Cp2.
- Cause: Cgg is shorter than the mirror capacitors, so the Metal5 strip between them no longer reached the bottom edge, where the vss label sat.
- Fix: the label sits on Cp1's plate.

## Size changes that the drawing did not follow
- Seen: with the interstage sizes moved by 30 % on scratch copies, five cases failed DRC or LVS: Metal3 spacing when Rm is shorter, TopMetal1 spacing when Cin grows, a Metal2 notch when Ct shrinks, TopMetal1 spacing when Rm narrows, and Rsh1's vcoil end shorted to vcc with a long Rsh1, a short Rm and a small Ctr1.
- Cause: placements tied to one device's edge ran into a neighbour that moved the other way.
- Fix: each placement is bounded by its neighbour as well (mirror 2's bank top, Cb3's distance from Rb1b, the lower tie beside Cb4, Cc from the right, Rcoil under both shunt ends). Sixteen mixed size changes of 30 % now pass DRC, LVS and `make rules`, and nothing moved at today's sizes.

## Model fit lost on the mounted core
- Seen: the model bench of the perfect-ground model, run on the mounted, extracted core, stopped with an interstage fit error above its 5 % bound or judged the model unstable by its impulse-response check (`signoff sim` of model at tt, during the ground work).
- Cause: the model had one ideal ground. On the mounted core vss and vss2 move at RF, the cascode bases are decoupled to vss, so stage 1's couplings sense the core's vss, and in the blocks n1's current per volt on vss2 followed the mode's share.
- Fix: the model carries vss, vss2 and vcc as nets with the mounting's straps and feed, Cgg between vss and vss2, the rest of the core from vss to vcc, and the bounce of the core's vss on stage 1's control through a copy of the input loop. The fits run in rounds through the model's own transfer until they settle. The mounted model meets both model rows at every corner in the run named in the README, and the cc_doubled fault moves its zero to 26.1 to 28.3 GHz.

## Mirror loops ringing in place in low gain
- Seen: measured in place in the whole LNA on the extracted core of commit 104494d (the present mirror bench), mirror 1's loop had 20.2 degrees of phase margin at tt and 11.0 degrees at slow_cold in low gain, and 36.7 degrees at slow_cold in high gain; mirror 2's worst was 42.2 degrees at slow_hot. With a -11 dBm tone at 28 GHz held in low gain at slow_cold, the gain swung by about 5 dB with a period of about 25 ns and did not settle (standalone deck of benches/mirror_tone.sp on that extraction). The bench it replaced, which drove the mirror's schematic alone into a fixed collector, had given 50.9 degrees worst.
- Cause: in low gain the park network draws 10 uA from line1, and the push switch carries about three times its high-gain current. The push path (line, Qs, switch, Rpu, line) is a local positive feedback, and with the switch's larger gain it raised the loop's gain at 10 MHz by 1.7 times and added lag near the 70 to 110 MHz crossover. The extraction's wiring on the pin, the line and the switch's gate added lag in both modes.
- Fix: 400 ohm of rppd in series with each Cp, a zero at 50 MHz, and 0.1 pF from each push switch's gate to vcc, a pole near 50 MHz that cuts the push path's gain at the crossover and leaves it fast enough to follow a strong tone's load. Both mirrors were redrawn and re-extracted. In the `.ci/run` of commit 500e0c3 the worst in-place margin is 66.0 degrees (slow_cold, low gain, mirror 1 with 1 pF), and the README's Results section gives the mismatch spread and the transients of `make mirror-transients`. The mixer's reference mirror is the same subcircuit and took the mend with it; its rows all held in that run.
- Attempts that failed, each on a copy of the extraction of commit 104494d with the parts added unless marked drawn: (1) Rz alone, 300 or 400 ohm: 49.8 and 50.1 degrees worst, at slow_cold in low gain. (2) Rz 300 ohm with 0.5 pF on the switch's gate, drawn: 76.4 degrees worst, and every row held in a full `signoff run signoff/lna.toml`, but the -11 dBm tone in low gain at slow_cold drove line1 100 mV high and the gain 2.6 dB high about 70 ns after the tone arrived before it settled. The slow push lets the helper cut off while the pin winds up. 0.25 pF, 0.25 to 1 pF with 5 to 20 kohm in series, and a Miller capacitor of 0.3 to 1 pF from the pin to Qr's base did the same or settled later. (3) Rg 20 kohm, Rpu 24 kohm or a 20 kohm source resistor on the switch: the loop lost the line at slow_cold or slow_hot, because the push could no longer carry the load.

# Mixer

## Noise figure estimate
ngspice has no periodic noise analysis, so `benches/mixer_noise.sp` estimates the SSB noise figure from three small-signal runs with the pair held balanced (both LO inputs at the same DC, no LO drive), and `measure/mixer_noise.py` prints it as an estimate.
- Transconductor: Qg's emitter current returns to the plane only through the via-stack estimate of its coil, so `.noise` of the voltage across that estimate, referred to the source EMF, gives the noise of the current that Qg hands to the pair. An AC run gives Gm at 28 GHz (signal) and at 21 GHz (image). The source resistor is noiseless and its 290 K noise is added in both bands.
- IF side: `.noise` of the differential IF voltage is referred to a differential test current at the IF nodes. The loads' thermal part is 4kT Re(Y) of the port's own admittance, and the rest is taken as the pair's noise at balance.
- Switching: the pair is a tanh switch driven at -6 dBm per side from 50 ohm. Signal and image each reach the IF with half the switching fundamental (2/pi for an ideal switch). The pair's own noise is weighted by the cycle average of sech^2, which bounds both its shot noise and its base-referred noise.
- Assumptions: the emitter current stands for the collector current (a copy with a sense resistor in the collector agreed within 0.1 dB on the transconductor's own noise figure); the bands around the LO's harmonics are left out (the third harmonic's would add about 0.15 dB at tt); the pair's noise is white; the IF load is noiseless. `tests/test_rppd_noise.py` shows that rppd makes thermal noise in `.noise`, and Rbg is the largest single source at tt.
- The chain's noise figure is Friis's sum of the LNA's `.noise` figure and this estimate, with the LNA's available gain, and is an estimate too.

## Mirror slow to settle with the transconductor's decoupling
- Seen: with 2 pF on Qg's bias node Qg reached 21.8 mA after the reference step at fast_hot. With 0.5 pF and Cin at 0.9 pF the line took about 30 ns at slow_cold, the pin rose to 1.35 V and the helper's gate-drain pair reached 1.21 V (`signoff sim` of a scratch mixer bench, schematic).
- Cause: the mirror charges its line through Rpu until its push switch engages, and the load was about three times the LNA's.
- Fix: Cin 0.3 pF with Lb at 220 pH, and 0.2 pF on the bias node. Qg settles about 20 ns after the reference step.

## Switching pair above 1.5 V at the end of the supply ramp
- Seen: the pair reached 1.71 V at tt in the mixer bench (schematic, stand-in transconductor).
- Cause: the base line lagged vcc through its 16 kohm feed into the coupling capacitors, while the IF nodes followed vcc.
- Fix: Rhold from vcc to the common node, and the line's decoupling returned to vcc instead of vss, so the line rises with the supply.

## LO leakage set by the pair's units
- Seen: with one Nx=10 per side, 4 of 30 mismatch samples leaked more than -60 dBm at rf (worst -55 dBm). With ten Nx=1 per side and the real transconductor, 3 of 30 did (worst -56.6 dBm, `signoff sim` of mixer_leak with 30 samples at tt, schematic). Restoring the IF capacitors, one differential IF capacitor, two Nx=10 for Qg and 80 ohm loads each left 3 or 4 samples above -60 dBm.
- Cause: the kit draws the HBT area mismatch once per instance, about 10 % whatever its Nx. The pair's offset leaves an LO component on the common node, which reaches rf through Qg's collector-base capacitance.
- Fix: fifteen Nx=1 per side. The worst of 30 samples is -65.4 dBm, and the gain at slow_hot rose by 0.1 dB.

## Qg saturated at slow_hot
- Seen: with the first cuts joined, the conversion gain was -0.40 dB at 3.5 GHz IF and -1.14 dB at 5 GHz at slow_hot, and rf S11 -8.9 dB there (mixer and mixer_sparam benches, schematic). A larger emitter coil met S11 but cost Gm, and more Qg current lowered Gm.
- Cause: the pair's base current through the 16 kohm line feed held the line at 1.10 V at slow_hot, so Qg's Vce was 0.31 V and its fT fell.
- Fix: the line feed at 8 kohm, with the hold and bleed on the common node doubled to keep the standby current, Qg as two Nx=8 at a higher current density, 100 ohm loads and 0.2 pF IF capacitors. The lowest gain is now +0.68 dB at 5 GHz IF at slow_hot, S11 at most -11.9 dB.

## Mixer compression read before the base line settled
- Seen: with 10 ns steps the mixer's input 1 dB point read about 0.2 dB optimistic at tt and 0.4 dB at slow_cold, against 200 ns probe runs (`benches/mixer_p1db.sp`, schematic, circuit of commit c019e38).
- Cause: a strong tone pulls the pair's base line down, and the line settled with a time constant of about 110 ns at slow_cold.
- Fix: each compression step runs 150 ns and is read over its last 2 ns. Each step of the chain's low-gain sweep runs 50 ns, by which the gain was within 0.02 dB of its 150 ns value at slow_cold.

## Chain noise figure and the image band
- The mixer's estimate assumes 50 ohm of noise in the 21 GHz image band. Inside the chain the image band carries the LNA's own output noise, and the chain rejects the image by only 4.4 to 7.8 dB (chain bench). Worked by hand and not simulated, the chain's noise figure could be 0.7 to 1.2 dB higher than the Friis figure that the chain bench prints. The worst printed figure is 4.40 dB at slow_hot against the 6 dB row, so the row would still hold with that correction.
