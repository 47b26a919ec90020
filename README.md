# Two-range 28 GHz LNA on IHP SG13G2

This hard IP is a two-stage npn13G2 low-noise amplifier for the n257 band (26.5 to 29.5 GHz) of a 5G millimetre-wave receiver. A static pin, `low_gain`, switches it from a high-gain mode for weak signals to a low-gain mode about 14 dB lower for strong ones. The interstage is a pair of coupled resonators whose own transmission zero rejects the 37 to 40 GHz band without a separate trap. With both reference currents at 0 A the IP is in standby, as a time-division receiver is while its transmitter sends. A matched single-balanced down-conversion mixer to a 2 to 5 GHz IF, which can follow the LNA, has a section of its own below.

```
                          vcc                vcc                        vcc
                           |                  |                          |
                         vcoil (50 ohm)     vcoil                      vout (30 ohm)
                           |                  |                          |
                           L1  ~~ k=+0.36 ~~  L2                        Lout
                           |   Rm to vcoil    |                          |
 rfin -Lb- Cin -+- Q1 -+- Q2 -- n1 ---Cc--- n2 --Ct--+-- Q4 --- Q5 ----+- c5 --Cout-- rfout
                |      |                             |   |      |
         ballast|   Le1|  Q3 -- vcc          ballast |  Le2    vb2
          mirror 1  vss_le1  base: vb1 or parked  mirror 2  vss_le2
             |             |                        |
   iref1 -1k-+             |               iref2 -1k-+
                           |
 low_gain -- Qm/Qk -- Qp (parking sink, cascoded by Qc) -- base of Q3

 grounds: vss (substrate, stage 1, interstage)   vss2 (stage 2 and supply decoupling)   Cgg 4 pF between them
```

## Usage

Two commands run it on a fresh machine with the kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45, `signoff` and OpenVAF on the path:

| command | what it runs | what it installs or needs |
|---|---|---|
| `python3 -m pip install -r requirements.txt && make sim` | builds the drawn core and the model, then every bench of the LNA, the mixer and the chain once at tt, eight side by side (one ngspice thread each), and prints one table of the rows they judge | numpy, scikit-rf, pytest and klayout from PyPI; `PDK_ROOT`, `signoff`, `openvaf` |
| `bash .ci/run` | the test command: installs make and ngspice if they are missing (apt) and the Python packages, then `make check` (the measurement tests, the drawn core and its rule checks, `signoff run` on the three configurations) and prints `signoff/pending` | the same, and apt for missing packages |

`signoff` is a required tool, and only a last line of `SIGNOFF PASS` is signed off. `make sim` takes about as long as its longest bench, the chain bench.

## Results

All LNA figures are from one run, the `.ci/run` of commit 61f7beb on a fresh clone with an empty HOME (2026-12-26), which called `make check`: the tests, the drawn core and its rule checks, `signoff run signoff/lna_core.toml`, `signoff run signoff/lna.toml` and `signoff run signoff/mixer.toml`. All three ended SIGNOFF PASS, and `signoff/pending` was empty. The core is simulated from its Magic extraction (wiring capacitance, no wire resistance or inductance) with the lumped coils and the route estimates of `circuits/lna.sp`, and every RF bench includes the mounting estimates of `benches/mounting.sp`. The mirror bench measures both mirror loops in place in the whole LNA on that extraction. The reference-ramp rows simulate the mirror's schematic with its wire estimates, because that bench drives the mirrors alone. "Worst" is the worst of the five corners, and the 30 mismatch samples at tt are included for S21 and the gain step. The status text of signoff's own table reads "met on the schematic" for every row but the mirror's and the model's, although the netlist of each run (`cells.spice` in its folder) is the extraction of `lna_core`.

| row | limit | netlist | tt | worst | at |
|---|---|---|---|---|---|
| high-gain S21, lowest 26.5 to 29.5 GHz | at least 11 dB | extracted core | 22.3 dB | 16.6 dB | slow_hot |
| same, core configuration (`core_hg_gain`) | at least 11 dB | extracted core | 22.3 dB | 16.6 dB | slow_hot |
| high-gain S11, highest in band | at most -8 dB | extracted core | -10.5 dB | -9.6 dB | fast_cold |
| low-gain S11, highest in band | at most -8 dB | extracted core | -10.3 dB | -9.4 dB | fast_cold |
| gain step at 28 GHz | 10 to 16 dB | extracted core | 14.0 dB | 13.4 dB and 15.3 dB | tt samples 24 and 2 |
| S21 at 28 GHz over S21 at 39 GHz | at least 15 dB (stretch 25) | extracted core | 55.4 dB | 32.5 dB | fast_cold |
| interstage zero in high-gain S21 (project rows) | found, 35 to 43 GHz | extracted core | 38.89 GHz | 37.27 and 40.87 GHz | slow_hot and fast_cold |
| Rollett K, 1 to 60 GHz, high gain and low gain | above 1 | extracted core | 5.7 and 14.3 | 3.34 and 10.0 | fast_cold |
| abs(delta), 1 to 60 GHz, both modes | below 1 | extracted core | 0.971 | 0.976 | fast_cold |
| Rollett K with twice the mounting (project rows) | above 1 | extracted core | 3.9 and 14.4 | 2.25 and 10.1 | fast_cold |
| abs(delta) with twice the mounting (project rows) | below 1 | extracted core | 0.971 | 0.976 | fast_cold |
| mirror loop phase margin, worst of eight loops in place | at least 45 deg | extracted core | 74.1 deg | 66.0 deg | slow_cold |
| high-gain noise figure at 28 GHz | at most 6 dB (stretch 4.5) | extracted core | 2.63 dB | 4.13 dB | slow_hot |
| low-gain input 1 dB compression | at least -18 dBm | extracted core | -15.1 dBm | -15.8 dBm | slow_cold |
| largest HBT Vce, both compression sweeps | at most 1.5 V | extracted core | 1.31 V | 1.41 V | fast_hot |
| high-gain gain in transient | at least 11 dB | extracted core | 22.8 dB | 18.4 dB | slow_hot |
| largest HBT Vce, power-up in high gain with the references after vcc, then mode changes | at most 1.5 V | extracted core | 1.28 V | 1.38 V | fast_hot |
| largest sg13_lv terminal pair, same (project row) | at most 1.2 V | extracted core | 0.94 V | 0.98 V | fast_hot |
| reference pin below vcc (project row) | at least 0.25 V | extracted core | 0.91 V | 0.79 V | slow_cold |
| supply power in high gain, references included | at most 26 mW | extracted core | 21.6 mW | | tt only |
| standby supply current (project row) | at most 0.2 mA | extracted core | 0.140 mA | 0.173 mA | fast_hot |
| largest HBT Vce, 0 dBm at 28 GHz into rfin in standby, then turn-on with the tone at -40 dBm (project row) | at most 1.5 V | extracted core | 1.31 V | 1.485 V | fast_hot |
| largest sg13_lv terminal pair, same (project row) | at most 1.2 V | extracted core | 0.96 V | 1.03 V | fast_hot |
| turn-on, high-gain gain within 1 dB (project row) | at most 50 ns | extracted core | 15 ns | 23.5 ns | slow_cold |
| largest HBT Vce and sg13_lv pair, references from zero (project rows) | 1.5 V and 1.2 V | mirror schematic | 1.19 V and 0.92 V | 1.24 V and 1.00 V | fast_cold and fast_hot |
| model S21 at 28 GHz against transistors, both modes | within 1 dB | model on extracted core | 0.20 dB | 0.21 dB | fast_cold |
| model's interstage zero (project row) | 35 to 43 GHz | model on extracted core | 38.46 GHz | 36.84 and 40.41 GHz | slow_hot and fast_cold |

The lowest high-gain S21 over the 30 mismatch samples was 21.6 dB. The project's other rows in the same run: the largest Vce in high gain up to the strongest low-gain input (1.40 V worst, fast_hot) and the depth to which Q3's base is parked after a return from low gain (0.35 V at tt, 0.27 V at slow_hot). The four crossings of the corner ranges are recorded in `doc/crossings.md` (a run of commit 61f7beb). The datasheet, `doc/datasheet.md`, gives minimum, typical and maximum of every figure over the corners, the operating point of every HBT, Q1's NFmin, the model's IIP3 and its plots.

The mirror bench cuts each mirror's loop at its helper's gate in the extracted core and runs the whole LNA on its mounting, with rfin and rfout in 50 ohm, low_gain through 1 kohm and each reference pin fed by a PMOS mirror on vcc, with 50 fF and then 1 pF at the pin. Both modes, both loads and both mirrors make eight loops, and the row takes the worst. The weakest is mirror 1 in low gain with 1 pF, where the park network loads line1. Over 30 mismatch samples at slow_cold the worst loop lay between 57.9 and 73.3 degrees (`signoff sim signoff/lna.toml mirror --corner slow_cold --samples 30` on commit 61f7beb). `make mirror-transients`, run once on the same commit, steps both references by 10 % in each mode and holds a -11 dBm tone at 28 GHz in low gain, at every corner. After the step, line1 overshot by at most 14.5 % (slow_cold, low gain) and every line was within 0.5 % of its step 30 ns later. With the tone, the gain stayed within 0.5 dB of its final value from at most 17.9 ns after the tone reached full level (slow_cold), and over the last 40 ns the gain moved by at most 0.012 dB and the lines' means by at most 0.044 mV. Before the mend the same tone made the gain swing by about 5 dB at slow_cold without settling, as `doc/design_notes.md` records.

![S-parameters at tt](doc/sparam_tt.png)

![Compression at tt](doc/p1db_tt.png)

Both plots are written by `doc/plot_results.py` from the run folder of that run.

## Ports

| port | direction | value |
|---|---|---|
| rfin | in | 50 ohm, DC-blocked by Cin |
| rfout | out | 50 ohm, DC-blocked by Cout |
| vcc | supply | 1.71 to 1.89 V |
| vss | supply | the IP's ground: the substrate, stage 1, the interstage and the mirrors |
| vss2 | supply | second ground, metal only with no substrate tie, for stage 2's and the supply's decoupling. Tied to vss at RF by Cgg inside the core; it needs a strap of its own to the plane |
| vss_le1, vss_le2 | supply | grounded ends of Le1 and Le2 (in `circuits/lna.sp`), each on its own via stack to the plane |
| iref1, iref2 | in | 0.5 mA each into the pin, which sits about 0.9 V below vcc, so a PMOS source on the IP's own supply can feed it. Both at 0 A is standby. Both stay at 0 A while vcc rises over at least 20 ns, with low_gain at 0 V, and are applied once vcc has settled |
| low_gain | in | static, 0 V high gain, 1.2 V low gain, draws about 10 uA at 1.2 V and tolerates vcc |

Every RF figure includes `benches/mounting.sp`, our estimate of the carrier: 20 pH and 0.1 ohm on the vss strap, on the vss2 strap and on the vcc feed, and 5 pH on each emitter coil's via stack. The stability rows are met with twice these estimates as well. A mounting with more than twice the estimates is outside what was simulated. The lumped coils (Lb, Le1, L1 and L2, Le2, Lout) lie outside the drawn core, as `circuits/lna.sp` shows. Each is modelled with Q = 12 at 28 GHz.

In standby (both references at 0 A) the IP draws at most 0.17 mA and stands a 0 dBm burst at rfin that arrives in standby. With the burst fallen to -40 dBm, both references step to 0.5 mA, and the high-gain gain is within 1 dB of its final value in at most 23.5 ns.

The function bench powers up as the iref1, iref2 row asks, with vcc rising over 20 ns in high gain and the references from 20 to 40 ns, and the two power-up rows above were shown for that sequence only. References that rise together with a fast vcc ramp take Q3 over 1.5 V. A power-up in low gain puts more across mirror 1's push switch than the row gives for high gain, over the project's 1.2 V at slow_hot. With the IP on, the strongest input shown in either mode is -9 dBm at 28 GHz, the top of both compression sweeps. Turning on into a tone well above that, such as 0 dBm in high gain, takes an HBT over 1.5 V.

## Circuit

| file | contents |
|---|---|
| `circuits/lna_core.sp` | the core: Q1 to Q5, the steering device Q3 in seven units, the mode switch, both cascode lines, both bias decouplings and ballasts, the holder of c4, Cgg, every rppd and cap_cmim |
| `circuits/bias_mirror.sp` | the reference mirror, two instances: diode-connected HBT on the pin, PMOS follower helper, the line's pull-up switch, dominant-pole capacitor with its series resistor, the switch's gate capacitor |
| `circuits/coil.sp`, `circuits/coupled_coils.sp` | lumped coils, the pair with K = +0.36 |
| `circuits/lna.sp` | top level with the coils and the route estimates |
| `circuits/bias_mirror_wired.sp` | the mirror with its wire estimates, for the mirror_ramp bench alone |
| `benches/mounting.sp` | the mounting estimates, included by every RF bench and the model's block decks |
| `model/lna.va` | the Verilog-A model |
| `layout/lna_core.py` | the drawn core |
| `layout/rules.py` | our own measure of LU.b and the wide-line spacing on a GDS |

Q1 (two Nx=6 devices at 5.6 mA) drives the cascode Q2 (two Nx=2 units) and the steering device Q3 (seven units, 17 emitters). In low gain both bases sit on vb1 and Q3 takes about 17/21 of the DC current into vcc. In high gain Qp pulls 0.4 mA through Q3's 1 kohm base feed and parks it about 0.35 V below Q2's base. The coupled coils return to vcoil, 0.3 V below vcc, and the output coil to vout, 0.15 V below vcc, so Q2 and Q5 stay under 1.5 V when a strong signal arrives in high gain. The coil pair's joined end returns through Rm (5.4 ohm of rppd), which keeps the interstage zero in spite of the coils' loss. Q4 (Nx=10, 4.8 mA) is fed from n2 through a 177 fF tap. In standby both stages only leak, and 100 kohm of rppd from c4 to vss2 holds Q4's collector a Vbe of Q5 at 14 uA under vb2, so that a burst arriving in standby finds c4 lower; Le1 is kept at 20 pH, which shortens the ring of Q1's emitter in such a burst.

Stage 2's bias and output decoupling and the supply decoupling return on vss2, so that stage 2's return current does not cross the strap that grounds the interstage. Cgg (4 pF) joins vss2 to vss at RF, because the extraction puts every net's capacitance to the substrate on vss. Each mirror holds its pin one Vgs of a PMOS follower below its line, and the pin reaches the mirror through 1 kohm, so the capacitance of whatever source feeds the pin has no say at RF. A PMOS switch pushes the line only when the follower runs short, which keeps the standby current low. Each mirror's 8 pF dominant-pole capacitor has 400 ohm in series, a zero at 50 MHz, and the push switch's gate has 0.1 pF to vcc, which cuts the push path's gain at the loop's crossover and leaves it fast enough to follow a strong tone's load. The design notes in `doc/design_notes.md` record what failed on the way, and `doc/design_review.rst` records the review findings and the runs that cover them.
## Verilog-A model

`model/lna.va` describes the LNA on its mounting as two tanh transconductors around the coupled-resonator interstage. The core's vss, vss2 and vcc are nets of the model, and each reaches the bench's plane through its own strap or feed. Cgg ties vss to vss2 as a series R and C, and a second series R and C from vss to vcc stands for the rest of the core on its vss. OpenVAF compiles the model (`make model`) to `build/model/lna.osdi`, which `signoff/lna.toml` loads in every run.

Stage 1 has its input match as series R, L and C, and the voltage on the C, lagged, drives the stage. The mode sets the share of its current that reaches n1, and the rest goes into vcc. The core's vss moves stage 1's control as well. In the blocks, n1's current per volt on vss2 falls in low gain nearly by the mode's share, so this bounce acts through stage 1. The model drives a copy of the input loop from the core's vss with an EMF of second order in s and adds the voltage on the copy's C to the stage's control. The pair is written as its Z-matrix, Z11 = r + sL + Zc and Z12 = sM + Zc, with Zc the common branch (Rm and the route) and the vcoil decoupling, Cc across it and Ct onto Q4's base. The shunts of n1 and n2 return on the core's vss. Stage 2 has Q4's input as series R, L and C and the output match behind it. The bounce and the other couplings through the grounds and the stages' reverse paths are controlled sources, each rolled off by a pole at 100 GHz. White noise sources sized from the stages' own noise, and the thermal noise of the coils, Rm, the vcoil feed, the n1 and n2 shunts and the vss strap, give the noise figure.

The model bench (`measure/model.py`, a command bench) cuts the extracted core apart at n1, n2 and Q4's base and gives its vss2 a port beside the strap. It simulates both stages with the cut interstage, the coil pair, Lout, Ct, Cout, Cgg and the mounting alone at the corner being judged, and fits the parameters below. The fits run in rounds, each seeing the others' last values, until the model's admittances at 28 GHz move by less than 1e-5 of their largest, and the bench stops if they still move after 30 rounds. Every admittance is compared with the pair joined to n1 and n2 again, as the LNA sees it.

| part | fitted to | stops when |
|---|---|---|
| coils, Ct, Cout, Cgg, straps and feed | their own simulations at 28 GHz | Cgg is not capacitive |
| input match, both modes | rfin's admittance, less what the model's own couplings add, as series R, L and C from 24 to 32 GHz | the error exceeds 10 % |
| stage 1 gain and lag, low-gain share and lag | n1's current per volt at rfin at 28 GHz, through the model's own transfer | a stage leads the model by more than 1 degree |
| interstage, the rest of the core on vss, the bounce's s^2 term | n1, n2 and vss2 admittances and the cut pair from 20 to 50 GHz | the error of n1, n2 or the transfer between them exceeds 5 % |
| Q4's input, output match, stage 2 gain and lag | b4's admittance, rfout's and vss2's admittances from 24 to 32 GHz, the transfer at 28 GHz | the error exceeds 10 % |
| the twelve couplings, the bounce among them | the admittance that each sets, exactly at 28 GHz | the solution does not settle in 50 steps |
| tanh limits | five 28 GHz transients of each stage | the rms error exceeds 1 dB |

The bench then runs the model and the transistors side by side. It prints the largest difference of S21 at 28 GHz over both modes, the zero of the model's interstage Y21, its S21 at 28 GHz in both modes, its two-tone IIP3 (tones at -46 and -40 dBm in high gain and at -30 and -24 dBm in low gain) and its noise figure. The model's response to a 3 ps pulse must fall below 1e-3 of its peak between 15 and 20 ns in both modes, or the model is taken as unstable. Any failed simulation or fit makes the bench exit non-zero. The fitting code is tested in `tests/test_model.py` on a tanh stage, a coupled pair, the tie between the grounds, the bounce and a model whose parameters are known.

The long sweeps run outside CI. `make iip3` sweeps two tones over 30 dB in both modes at every corner, and `make wideband` records the model's S21 and S11 from 1 to 70 GHz beside the transistors'. Both record their results in `doc/sweeps.md` with the date and commit of the run and draw `doc/model_iip3.png` and `doc/model_wideband.png`. The runs recorded there are of the model before the mounting (commit b07fcca) and were not rerun for the mounted model.

## Drawn core

The core is drawn by `layout/lna_core.py` (`make layout`), a klayout.db script that places the kit's PCells one at a time and reads every device size from `circuits/lna_core.sp` and `circuits/bias_mirror.sp`. The GDS is built in `build/gds/` and never committed. Q2 and Q3 share one common-centroid row (Q3a, Q3b, Q3c, Q2a, Q3d, Q2b, Q3e, Q3f, Q3g), Q1 and Q4 sit against their emitter-coil ports, and every coil port is on TopMetal2 at the core's edge. The vss and vss2 ports are labelled on their own metal, and only vss taps the substrate. The lumped coils stay outside the core.

| figure | value |
|---|---|
| size | 244.6 x 218.5 um (signoff's `lna_core.area_um2` = 53451) |
| DRC (kit deck), LVS (Magic and netgen) | 0 errors, match |
| LU.b, worst distance to a contacted ptap1 (`make rules`) | 17.8 um, rule 20 um |
| wide-line spacing on Metal1 to Metal5 and TopMetal2 (`make rules`) | no violation |
| common-return route, ret to Rm | 9.7 um long, 20.4 um wide |
| e1 and e4 routes | 4.3 um long, 26.1 and 18.5 um wide |

Magic extracts no inductance, so each route that carries a coil current is entered by hand in `circuits/lna.sp` as a marked wire estimate (15 pH on ret, 5 pH on e1 and on e4), which also covers the lead from the core's edge to its coil. The layout figures come from the same CI run.

![Drawn core](doc/layout_core.png)

The picture is written by `doc/plot_layout.py` (`make plot-layout`).

## Down-conversion mixer

The mixer follows the LNA's rfout and converts n257 to an IF of 2 to 5 GHz with a low-side LO at 24.5 GHz (28 GHz to 3.5 GHz, image at 21 GHz). It is single-balanced, because the LNA's output is single-ended. The transconductor Qg, with an emitter coil and a deliberately lossy match to 50 ohm, drives a switching pair on its collector, and rppd loads with a cap_cmim each drive the 100 ohm differential IF load directly. The LO is AC-coupled onto the pair's bases, each side terminated in 50 ohm. The mixer has its own reference mirror on iref3, with the LNA's pin rule.

The mixer is a schematic with estimated wire loads. It is not drawn, so none of its figures come from an extraction. Its noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis; the method and its assumptions are in `doc/design_notes.md`. The chain's noise figure is Friis's sum of the LNA's `.noise` figure and that estimate, and is an estimate too.

```
                          vcc                          vcc
                           |                            |
                         RL 100 || 0.2 pF            RL 100 || 0.2 pF
                           |                            |
                 ifp ------+                            +------ ifn
                           |                            |
  lop -1 pF-+-- bp --- Qsp (15 x Nx=1)          Qsn (15 x Nx=1) --- bn --+-1 pF- lon
     50 ohm |   1 kohm to line       \            /      1 kohm to line |  50 ohm
                                      +-- com ---+--- 40 kohm to vss, 54 kohm to vcc
                                           |
  rf --Lb 220 pH-- Cin 0.3 pF -- bg -- Qg (2 x Nx=8) -- eg -- Leg 45 pH -- vss_leg
                                  |
                            Rbg 190 ohm to bq (0.2 pF), fed from mirror 3 (iref3 through 1 kohm)

  line: Qd1 and Qd2 as diodes to vss, fed from vcc through 8 kohm, 4 pF to vcc
```

| port | direction | value |
|---|---|---|
| rf | in | 50 ohm, matched over 26.5 to 29.5 GHz, DC-blocked by Cin; fed from the LNA's rfout |
| lop, lon | in | differential LO at 24.5 GHz, -6 dBm available per side from 50 ohm, terminated in 50 ohm per side and AC-coupled |
| ifp, ifn | out | differential IF, 2 to 5 GHz, into 100 ohm differential, DC at about vcc - 0.4 V |
| vcc, vss | supply | shared with the LNA, through the same mounting estimates |
| vss_leg | supply | grounded end of Leg, on its own via stack (5 pH estimate) |
| iref3 | in | 0.5 mA into the pin, about 0.9 V below vcc; 0 A is standby. Like the LNA's references, it stays at 0 A while vcc rises and is applied once vcc has settled |

### Results

All mixer and chain figures are from the `.ci/run` of commit 61f7beb named above, which ran `signoff run signoff/mixer.toml` after the LNA's two configurations. It ended SIGNOFF PASS with `signoff/pending` empty. The mixer is simulated from its schematic with the estimated wire loads of `circuits/mixer.sp` and the mounting estimates. In the chain the LNA's core is simulated from its extraction. These limits are the project's own, since the specification bounds the LNA alone. "Worst" is the worst of the five corners, and for the LO leakage also of the 30 mismatch samples at tt.

| row | limit | netlist | tt | worst | at |
|---|---|---|---|---|---|
| conversion gain, 26.5 GHz to 2 GHz IF, LO -6 dBm per side | at least 0 dB | mixer schematic | 3.00 dB | 1.89 dB | slow_hot |
| conversion gain, 28 GHz to 3.5 GHz IF | at least 0 dB | mixer schematic | 2.50 dB | 1.32 dB | slow_hot |
| conversion gain, 29.5 GHz to 5 GHz IF | at least 0 dB | mixer schematic | 1.94 dB | 0.68 dB | slow_hot |
| rf S11, highest 26.5 to 29.5 GHz | at most -10 dB | mixer schematic | -12.6 dB | -11.8 dB | fast_hot |
| input 1 dB compression at 28 GHz | at least -10 dBm | mixer schematic | -8.0 dBm | -8.6 dBm | slow_cold |
| SSB noise figure at 3.5 GHz IF, estimate | at most 15 dB | mixer schematic | 9.0 dB | 10.3 dB | slow_hot |
| LO at rf | at most -60 dBm | mixer schematic | -105.6 dBm | -65.6 dBm | tt sample 24 |
| supply power, LO on, reference included | at most 20 mW | mixer schematic | 16.0 mW | | tt only |
| reference pin below vcc | at least 0.25 V | mixer schematic | 0.90 V | 0.77 V | slow_hot |
| standby current, LO on | at most 0.2 mA | mixer schematic | 0.138 mA | 0.184 mA | fast_hot |
| largest HBT Vce, supply ramp with iref3 after vcc, and tones | at most 1.5 V | mixer schematic | 1.30 V | 1.35 V | fast_cold |
| largest sg13_lv terminal pair, same | at most 1.2 V | mixer schematic | 0.95 V | 1.02 V | fast_hot |
| largest HBT Vce and sg13_lv pair in standby, LO on | 1.5 V and 1.2 V | mixer schematic | 1.16 V and 0.81 V | 1.25 V and 0.90 V | fast_cold and fast_hot |
| largest HBT Vce and sg13_lv pair, LO -3 dBm and the strongest tone | 1.5 V and 1.2 V | mixer schematic | 1.22 V and 0.71 V | 1.33 V and 0.91 V | fast_cold and slow_hot |

Printed with no limit, from the same run: the LO at the IF output (-6.2 dBm at tt, -6.1 to -6.3 dBm over the corners, in the 100 ohm load), and the IF port's 1 dB bandwidth, the frequency at which the loads' differential response with the 100 ohm load falls 1 dB below its peak, (5.0 GHz at tt, 4.3 GHz at slow_cold to 6.1 GHz at fast_hot). That response alone puts the 1 dB edge under 5 GHz at the slow corners; the conversion gain at 5 GHz IF includes it.

| chain row, LNA into the mixer | limit | netlist | tt | worst | at |
|---|---|---|---|---|---|
| high-gain conversion gain, 2 GHz IF | at least 13 dB | LNA extracted, mixer schematic | 24.7 dB | 20.6 dB | slow_hot |
| high-gain conversion gain, 3.5 GHz IF | at least 13 dB | same | 25.3 dB | 20.1 dB | slow_hot |
| high-gain conversion gain, 5 GHz IF | at least 13 dB | same | 24.8 dB | 17.0 dB | slow_hot |
| gain step at 28 GHz | 10 to 16 dB | same | 14.0 dB | 12.9 dB and 14.1 dB | fast_cold and fast_hot |
| low-gain input 1 dB compression | at least -22 dBm | same | -19.2 dBm | -20.7 dBm | fast_cold |
| high-gain noise figure by Friis, estimate | at most 6 dB | same | 2.71 dB | 4.34 dB | slow_hot |

The chain rejects the image at 21 GHz by only 6.5 dB at tt and 4.7 to 7.6 dB over the corners (printed, no limit), because the LNA's passband reaches down to it. The chain's noise figure takes the mixer's estimate with 50 ohm of noise in the image band, while in the chain that band carries the LNA's output noise. Worked by hand and not simulated, the chain's noise figure could be 0.7 to 1.2 dB higher, which still holds the 6 dB row.

The six crossings of the mixer bench (the LNA's four and the LO at -9 and -3 dBm) are recorded in `doc/crossings.md`, from a run on the circuit of commit 500e0c3; the mixer has not changed since. Every row is met at each.

| file | contents |
|---|---|
| `circuits/mixer_core.sp` | the mixer's core: Qg, the switching pair, the IF loads, the LO terminations, the base line, the standby hold and the mixer's mirror |
| `circuits/mixer.sp` | the mixer's top level with Lb, Leg and the route estimates |
| `signoff/mixer.toml`, `signoff/mixer.limits.toml` | the mixer's and the chain's configuration and their project rows, with the LNA's five corners |
| `crossings/mixer.toml` | the mixer bench at the crossings and at the LO 3 dB either side, outside CI |

## Verification

`signoff` runs the benches at the five locked corners (tt; slow_cold and slow_hot at ss, wcs and 1.71 V; fast_cold and fast_hot at ff, bcs and 1.89 V; -20 and 85 C) and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. The run ends `SIGNOFF OPEN` while anything in `signoff/pending` is open.

| command | what it does |
|---|---|
| `make sim` | builds the drawn core and the model, runs every bench of the LNA, the mixer and the chain once at tt, eight side by side, then prints one table of the rows they judge |
| `make check` | the measurement tests (pytest), the drawn core and its own rule checks, then `signoff run` on `signoff/lna_core.toml`, `signoff/lna.toml` and `signoff/mixer.toml` |
| `make layout` | draws the core into `build/gds/lna_core.gds` and prints its route lengths |
| `make corners` | every bench at every corner, one at a time, logs in `build/corners` |
| `make rules` | LU.b and the wide-line spacing of `build/gds/lna_core.gds`, measured by `layout/rules.py` |
| `make crossings` | the sparam and mirror benches at the four crossings in `crossings/lna.toml` on the extracted core, outside CI (`doc/crossings.md`) |
| `make mirror-transients` | the mirror_step and mirror_tone benches at every corner on the extracted core, outside CI, figures in `build/mirror_transients` (recorded in the Results section) |
| `make mixer-crossings` | the mixer bench at the six crossings in `crossings/mixer.toml`, outside CI (`doc/crossings.md`) |
| `make model` | compiles `model/lna.va` with OpenVAF |
| `make iip3`, `make wideband` | the model bench at every corner, then the model's two-tone and 1 to 70 GHz sweeps, outside CI (`doc/sweeps.md`) |
| `make oppoint` | every HBT's operating point and Q1's noise parameters at every corner, kept in `build/sweeps/oppoint` |
| `make touchstone` | one `.s2p` per corner and mode of the extracted core, in `build/touchstone` |
| `make plots` | the datasheet's plots from the folders of the last full run |

Six faults are planted by the sign-off in a copy of the project, and each must fail a row that passes without it. A slip inside the core patches the schematic and the layout script alike and is rebuilt with `make layout`, because the rows simulate the extracted core. In the run above each was caught as listed.

| fault | patch | caught by | in the run above |
|---|---|---|---|
| mode switch inputs swapped, so low_gain at 0 V gives low gain | `tests/faults/mode_inputs_swapped.patch` | hg_gain in `signoff/lna.toml` | 3.6 dB at slow_hot |
| Rm shorted, so the coil pair returns straight to vcoil | `tests/faults/rm_dropped.patch` | hg_zero_found in `signoff/lna.toml` | no zero at any corner |
| Cc entered at twice its area, in the schematic and so in the drawing | `tests/faults/cc_doubled.patch` | model_zero_window in `signoff/lna.toml` | 26.1 to 28.3 GHz |
| Rkeep left out of both mirrors, so the push switch's drain falls to the line in standby | `tests/faults/rkeep_dropped.patch` | standby_mos in `signoff/lna.toml` | 1.57 to 1.66 V |
| Q3's centre unit drawn with one emitter fewer | `tests/faults/q3_short_emitter.patch` | lvs in `signoff/lna_core.toml` | mismatch |
| Leg entered as 4.5 pH, a decimal slip for 45 pH | `tests/faults/leg_decimal.patch` | rf_match in `signoff/mixer.toml` | -5.9 to -5.4 dB, every corner |

The benches are plain ngspice decks in `benches/`, and the Python measurements in `measure/` read the raw files they write. Each measurement fails on a missing or truncated raw file and has tests with known answers in `tests/`.

| bench | analysis | figures |
|---|---|---|
| sparam | .sp 1 to 70 GHz, both modes, with the mounting estimates | S21, S11, gain step, rejection, the zero, K and abs(delta) |
| sparam_mount2x | the same sweep with twice the mounting estimates | K and abs(delta) |
| noise | .noise 24 to 32 GHz in high gain, noiseless source resistor | noise figure at 28 GHz |
| p1db | eight 28 GHz transients of 8 ns in each mode, from -40 to -9 dBm | input 1 dB points, largest Vce |
| function | 220 ns transient: vcc ramp over 20 ns, references from 20 to 40 ns, -40 dBm tone from 40 ns, low gain from 100 to 160 ns | gain in each mode, power, largest Vce and sg13_lv pair, Q3's park depth, reference-pin headroom |
| standby | 129 ns transient: vcc ramp over 20 ns with both references at 0 A, a 0 dBm burst at 28 GHz from 30 ns that rises over 2.5 ns and lasts to 55 ns, then -40 dBm, both references stepped to 0.5 mA at 65 ns | standby current, largest Vce and sg13_lv pair, turn-on time |
| mirror | command: each mirror's loop cut at its helper's gate in the extracted core, in the whole LNA on the mounting, loop gain by Tian's method in both modes with 50 fF and with 1 pF at each pin, each pin fed by a PMOS mirror on vcc | phase margin of each of the eight loops, the worst |
| mirror_step | 330 ns transient in each mode: both references step from 0.5 to 0.55 mA at 200 ns; no row uses it, so it runs from `make mirror-transients` only | each line's overshoot and what is left of its step 30 ns later |
| mirror_tone | 215 ns transient in low gain: a -11 dBm tone at 28 GHz rises over 5 ns from 60 ns and is held; `make mirror-transients` only | gain and its swing over the last 40 ns, the lines' slow swing, the time the gain takes to stay within 0.5 dB |
| mirror_ramp | both references from 0 to 0.5 mA over 2 us | largest Vce and sg13_lv pair of the mirrors and output devices |
| model | command: block simulations of the extracted core, fit, model and transistors side by side | S21 difference at 28 GHz, the model's zero, IIP3 and noise figure |
| oppoint | command: `.op` in both modes and Q1's noise parameters; no row uses it, so it runs from `make oppoint` only | Ic, Vce and Vbe of every HBT, Q1's NFmin |
| mixer | 240 ns transient: vcc ramp, iref3 from 20 ns, LO at -6 dBm per side and three -40 dBm tones at 26.5, 28 and 29.5 GHz read from 148 to 150 ns, iref3 off at 150 ns with the LO on | conversion gain at 2, 3.5 and 5 GHz IF, LO at rf and at the IF, power, pin headroom, largest Vce and sg13_lv pair, standby current and stress |
| mixer_leak | 6 ns transient with the LO alone, also over 30 mismatch samples at tt | LO at rf |
| mixer_p1db | 28 GHz tone from -40 to -4 dBm, 150 ns a step, then -4 dBm with the LO at -3 dBm | input 1 dB point, largest Vce and sg13_lv pair |
| mixer_sparam | .sp at rf and the LO ports with the pair held balanced, then the IF response to a differential test current | rf S11, LO S11, IF 1 dB bandwidth |
| mixer_noise | .noise and .ac with the pair held balanced, the estimate in `doc/design_notes.md` | SSB noise figure, estimate |
| chain | LNA into the mixer: the three tones in both modes, the 21 GHz image, a low-gain sweep at 28 GHz, then the LNA's `.noise` and the mixer's estimate | chain gain at each IF, step, low-gain 1 dB point, image rejection, Friis noise figure |

CI runs `.ci/run`, which installs what the checks use, calls `make check` and prints `signoff/pending`. The `.ci/run` of commit 61f7beb took 2658 s on this machine (8 cores), over the 30 minutes CI aims at. The spec check of `signoff/lna.toml` took 625 s and its four planted faults 459 s, and the spec check of `signoff/mixer.toml` took 1493 s, most of it the chain bench, which runs the extracted LNA and the mixer through nine transients at each corner.

## Packages

numpy, scikit-rf, pytest and klayout from PyPI (`requirements.txt`), installed by `.ci/run`. matplotlib is needed only to redraw the plots and for the long sweeps. OpenVAF compiles the model. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice 45.
