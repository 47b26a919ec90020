# Two-range 28 GHz LNA, datasheet

The IP is a two-stage npn13G2 low-noise amplifier on IHP SG13G2 for the n257 band (26.5 to 29.5 GHz). A static pin selects a high-gain mode for weak signals or a low-gain mode about 14 dB lower for strong ones, with the input match held in both. With both reference currents at 0 A the IP is in standby, as a time-division receiver is while its transmitter sends. A coupled-resonator interstage places its own transmission zero near 39 GHz, so the amplifier rejects the 37 to 40 GHz band without a separate trap. It is delivered as a drawn core with its lumped coils as a SPICE netlist, a Verilog-A model and Touchstone files.

## Block diagram

```
 rfin --Lb--Cin--+--Q1--+--Q2-- n1 ==(L1 k=+0.36 L2, Rm, Cc)== n2 --Ct--+--Q4--Q5-- c5 --Cout-- rfout
                 |      |                                              |          |
          mirror 1    Le1, Q3 to vcc                            mirror 2         Lout to vout
                        |
 low_gain -- current switch (Qm, Qk, Qp, Qc) -- base of Q3
```

Q1 drives the cascode Q2 and the steering device Q3, whose emitters share Q1's collector. In high gain Q3's base is parked about 0.35 V below Q2's and Q2 carries the whole current into the interstage. In low gain both bases sit on the same line, and Q3 dumps about four fifths of the current into vcc. Q1's bias does not change with the mode. The coil pair returns through a common resistance Rm, which cancels the real residue that the coils' loss leaves in the pair's Y21 and so keeps the zero. Q4 is fed from n2 through the tap Ct, and Q5's collector is matched to 50 ohm by Lout and Cout.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | 50 ohm, DC-blocked by Cin |
| rfout | output | 50 ohm, DC-blocked by Cout |
| vcc | supply | 1.71 to 1.89 V |
| vss | supply | ground of the core and the substrate |
| vss2 | supply | second ground of the core, metal only, for stage 2's and the supply's decoupling; joined to vss at RF inside the core and given its own strap |
| iref1, iref2 | input | 0.5 mA each into the pin, which sits about 0.9 V below vcc, so a PMOS source on the IP's own supply can feed it. Both at 0 A put the IP in standby |
| low_gain | input | static CMOS level, 0 V high gain, 1.2 V low gain, about 10 uA at 1.2 V, tolerates vcc |

The core's other ports (in, e1, n1, n2, ret, e4, c5, vout) connect the lumped coils of `circuits/lna.sp`, each modelled with Q = 12 at 28 GHz.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vcc | 1.71 | 1.80 | 1.89 | V |
| junction temperature | -20 | 27 | 85 | C |
| reference currents iref1, iref2 | | 0.5 | | mA |
| reference currents in standby | | 0 | | mA |
| low_gain, high gain | | 0 | | V |
| low_gain, low gain | | 1.2 | | V |
| vcc rise time, references at 0 A | 20 | | | ns |
| input at rfin, 28 GHz, IP on in either mode | | | -9 | dBm |

Both references stay at 0 A (standby) while vcc rises over at least 20 ns, with low_gain at 0 V, and are applied once vcc has settled. The function bench powers up this way, with vcc rising over 20 ns and the references from 20 to 40 ns. References that rise together with a fast vcc ramp take Q3 over 1.5 V. A power-up in low gain puts more across mirror 1's push switch than the electrical table gives for the power-up in high gain, over the project's 1.2 V at slow_hot.

The strongest input shown with the IP on is -9 dBm at 28 GHz, the top of both compression sweeps. In standby the IP stands a 0 dBm tone, but turn-on was shown with the tone at -40 dBm. Turning on into a tone well above -9 dBm, such as 0 dBm in high gain, takes an HBT over 1.5 V.

Only 0 V and 1.2 V on low_gain were simulated. The five corners are tt (1.8 V, 27 C), slow_cold and slow_hot (ss, wcs resistors, capacitors and HBTs, 1.71 V, -20 and 85 C) and fast_cold and fast_hot (ff, bcs, 1.89 V, -20 and 85 C).

## Electrical characteristics

{{run}} Min and max are over the five corners, typ is tt. Mismatch was run at tt for the gain and the gain step only, over 30 samples, as the README records. "Extracted core" means the Magic extraction of the drawn core (wiring capacitance, no wire resistance or inductance) with the lumped coils and the route and supply estimates of the benches. "Model" means the Verilog-A model with the parameters that the model bench fitted at that corner on the extracted core.

{{electrical}}

The rejection band figure has no limit in the specification and is given for the receiver's planning. The interstage zero moves with the cap_cmim corners, from the slow corners' low end to the fast corners' high end.

## Noise

The noise figure is 1 plus the amplifier's own noise over kT0 with a noiseless 50 ohm source, from `.noise` on the extracted core. Q1's NFmin is that of its two units alone at their high-gain operating point, with the emitter grounded, from `.noise` at nine source admittances and a fit of the noise parameters (`make oppoint`, run of the same commit). The gap between the two is the noise of the input match, the emitter coil, the bias ballast and the later stages, and the mismatch of the 50 ohm source to Q1's optimum.

{{noise}}

## Operating points

Collector current (mA), Vce (V) and Vbe (V) of every HBT at every corner, summed over a device's units, from `.op` on the extracted core with its coils and 0.5 mA references (`make oppoint`, run of the same commit). q1 has two units, q2 two and q3 seventeen in the extraction. m1 and m2 are the bias mirrors of stage 1 and stage 2.

High gain (low_gain at 0 V):

{{oppoint_hg}}

Low gain (low_gain at 1.2 V):

{{oppoint_lg}}

## Plots

![S-parameters at the five corners](sparam_corners.png)

![Noise figure over the band](noise_hg_corners.png)

![Compression at 28 GHz](p1db_corners.png)

These three are drawn by `doc/plot_datasheet.py` (`make plots`) from the folders of the full signoff run named above.

![Model from 1 to 70 GHz](model_wideband.png)

![Model two-tone products](model_iip3.png)

These two are drawn by `measure/sweeps.py` (`make wideband`, `make iip3`), whose runs are recorded in `doc/sweeps.md` with their date and commit. The wideband plot shows the transistors' high-gain and low-gain S21 at tt beside the model. Both recorded runs are of the model before the mounting (commit b07fcca), on the earlier core, and were not rerun for the mounted model above.

## Verilog-A model

`model/lna.va` is compiled by OpenVAF (`make model`) and loaded in ngspice with `pre_osdi` or an `osdi` line in `.spiceinit`. The instance has three terminals (rfin, rfout and vss, the plane) and no DC operating point, so it is used in AC, S-parameter, noise and transient benches with 50 ohm terminations. Every parameter is a model parameter.

| group | equations |
|---|---|
| mounting | the core's vss reaches the plane through rstrap and lstrap, its vss2 through rstrap2 and lstrap2, and its vcc through rfeed and lfeed. Cgg is rgg and cgg in series from vss to vss2, the supply decoupling rsupply and csupply from vcc to vss2, and the rest of the core rbias and cbias from vss to vcc |
| stage 1 | series r1, l1, c1 at the input (lg_r1, lg_l1, lg_c1 in low gain). The stage current is imax1 tanh(gm1 v(d1) / imax1), with v(d1) the voltage on c1 plus the bounce, lagged by tau1 (lg_tau1 in low gain). n1 takes share of it, 1 in high gain and lg_share in low gain, and vcc takes the rest |
| bounce | an EMF (bounce_g + s bounce_c + s^2 bounce_s2) v(vss) of the core's vss drives a copy of the input loop, and the voltage on the copy's C is the bounce |
| interstage | shunts g1, cn1 and g2, cn2 from n1 and n2 to the core's vss, cp1 and cp2 to the plane, and Cc between them. The pair has Z11 = rcoil + s lcoil + Zc and Z12 = s mcoil + Zc, with Zc = rm + s lroute in series with ccoil to the core's vss, and vcoil is fed from vcc through rtap. Ct couples n2 to Q4's base |
| stage 2 | series r4, l4, c4 at Q4's base and gb4 to the plane. The current into c5 is imax2 tanh(gm2 v(d4) / imax2), with v(d4) the voltage on c4 lagged by tau2 |
| output | g5 and the coil lout with its loss rout from c5 to vout, cn5 to vss2 and cs5 to the core's vss at c5, vout decoupled by cvout and fed through rvout, then Cout to rfout |
| couplings | X_g + s X_c per coupling, rolled off by the pole of tau_coupling: cascode base currents into the core's vss (base1, lg_base1) and Q5's into vss2 (base2), the core's vss into n1 (cascode) and rfin (input), Q4's base to vss2 (q4), Q4's substrate current (substrate2), and the reverse paths reverse1, reverse2, feedback1 and feedback2 |
| noise | vn1 in series with the input and vn2 at Q4's base (V^2/Hz), thermal noise of the coils, rm, rtap, g1, g2 and rstrap |

The model bench (`measure/model.py`) cuts the extracted core apart at n1, n2 and Q4's base, gives its vss2 a port, and simulates both stages, the pair, Lout, Ct, Cout, Cgg and the mounting alone at the corner being judged. It fits the input and Q4's base to series R, L and C from 24 to 32 GHz, the node shunts, the common return, the rest of the core on vss and the bounce's s^2 term from 20 to 50 GHz, each stage's gain and lag and the couplings at 28 GHz, and the tanh limits from 28 GHz transients at five levels. The cards it fitted at tt in the run above:

```
{{model_card}}
```

Parameters for the other corners are written by the same bench into `lna_model.cards` in its run folder.

## Layout

The core is drawn by `layout/lna_core.py`. It holds both stages, the mode switch and both bias mirrors, and every coil terminal is a labelled TopMetal2 port at its edge. The coils and their routes are not drawn.

| figure | value |
|---|---|
{{layout}}
| DRC (kit deck) and LVS (Magic and netgen) | clean, in the same run |

![Drawn core](layout_core.png)

## Notes

- Every RF figure includes the mounting estimates of `benches/mounting.sp`: 20 pH and 0.1 ohm on each core ground strap (vss and vss2) and on the vcc feed, and 5 pH on the grounded end of each emitter coil. The stability rows are also met with twice these estimates. A carrier whose straps are longer than twice the estimates is outside what was simulated.
- The reference pins reach their mirrors through 1 kohm each, so the reference source's own capacitance does not act at RF.
- The bias loop phase margin is measured in place: each mirror's loop is cut at its helper's gate in the extracted core, with the whole LNA on its mounting, each pin fed by a PMOS mirror on vcc with 50 fF or 1 pF at the pin, in both modes. A source with more capacitance at the pin than 1 pF, or a source of other kind, was not simulated.
- A 0 dBm tone at rfin in standby draws several mA of rectified current while it lasts (the standby current row is taken with the tone at -40 dBm).
- Magic extracts no inductance, so the routes that carry coil current are entered as estimates in `circuits/lna.sp` (15 pH on the common return, 5 pH on each emitter).
- Touchstone files of the extracted core at every corner and mode are written by `make touchstone` into `build/touchstone/`.
