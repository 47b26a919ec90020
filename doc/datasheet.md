<!-- Written by doc/datasheet.py from doc/datasheet_template.md; edit the template. -->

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

All figures are from the `.ci/run` of commit 61f7beb on a fresh clone with an empty HOME (2026-12-26), in which all three configurations ended SIGNOFF PASS. Min and max are over the five corners, typ is tt. Mismatch was run at tt for the gain and the gain step only, over 30 samples, as the README records. "Extracted core" means the Magic extraction of the drawn core (wiring capacitance, no wire resistance or inductance) with the lumped coils and the route and supply estimates of the benches. "Model" means the Verilog-A model with the parameters that the model bench fitted at that corner on the extracted core.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| High-gain S21, lowest in band | 26.5 to 29.5 GHz | 16.6 | 22.3 | 26.0 | dB | extracted core |
| High-gain S21 | 28 GHz | 18.5 | 22.8 | 26.7 | dB | extracted core |
| Low-gain S21 | 28 GHz | 4.9 | 8.8 | 12.2 | dB | extracted core |
| Gain step | 28 GHz | 13.3 | 14.0 | 14.5 | dB | extracted core |
| High-gain S11, highest in band | 26.5 to 29.5 GHz | -10.5 | -10.5 | -9.6 | dB | extracted core |
| Low-gain S11, highest in band | 26.5 to 29.5 GHz | -10.7 | -10.3 | -9.4 | dB | extracted core |
| Rejection | S21 at 28 GHz over S21 at 39 GHz, high gain | 32.5 | 55.4 | 55.4 | dB | extracted core |
| Rejection, lowest over 37 to 40 GHz | high gain | 21.3 | 30.8 | 36.3 | dB | extracted core |
| Interstage zero | high-gain S21 | 37.27 | 38.89 | 40.87 | GHz | extracted core |
| Rollett K, lowest | 1 to 60 GHz, high gain | 3 | 6 | 10 |  | extracted core |
| Rollett K, lowest | 1 to 60 GHz, low gain | 10 | 14 | 21 |  | extracted core |
| abs(delta), highest | 1 to 60 GHz, high gain | 0.962 | 0.971 | 0.976 |  | extracted core |
| abs(delta), highest | 1 to 60 GHz, low gain | 0.959 | 0.968 | 0.974 |  | extracted core |
| Rollett K, lowest, twice the mounting | 1 to 60 GHz, high gain | 2.2 | 3.9 | 6.6 |  | extracted core |
| Rollett K, lowest, twice the mounting | 1 to 60 GHz, low gain | 10.1 | 14.4 | 21.4 |  | extracted core |
| Noise figure | 28 GHz, high gain | 1.77 | 2.63 | 4.13 | dB | extracted core |
| Input 1 dB compression | 28 GHz, low gain | -15.8 | -15.1 | -13.7 | dBm | extracted core |
| Input 1 dB compression | 28 GHz, high gain | -28.3 | -23.9 | -21.3 | dBm | extracted core |
| Input IP3 | two tones at 28.00 and 28.01 GHz, high gain | -20.1 | -15.1 | -11.2 | dBm | model |
| Input IP3 | two tones at 28.00 and 28.01 GHz, low gain | -8.4 | -6.2 | -5.4 | dBm | model |
| High-gain gain in transient | -40 dBm at 28 GHz, after a mode change | 18.4 | 22.8 | 26.7 | dB | extracted core |
| Supply power | high gain, references included | 19.9 | 21.6 | 23.9 | mW | extracted core |
| Largest HBT Vce | both compression sweeps | 1.25 | 1.31 | 1.41 | V | extracted core |
| Largest HBT Vce | power-up in high gain, references after vcc, then mode changes | 1.21 | 1.28 | 1.38 | V | extracted core |
| Largest sg13_lv terminal pair | power-up in high gain, references after vcc, then mode changes | 0.92 | 0.94 | 0.98 | V | extracted core |
| Reference pin below vcc | 0.5 mA, the lower of the two pins | 0.79 | 0.91 | 1.05 | V | extracted core |
| Standby supply current | both references at 0 A | 0.117 | 0.140 | 0.173 | mA | extracted core |
| Largest HBT Vce in standby | 0 dBm at 28 GHz into rfin in standby, then turn-on with the tone at -40 dBm | 1.24 | 1.31 | 1.49 | V | extracted core |
| Largest sg13_lv terminal pair in standby | 0 dBm at 28 GHz into rfin in standby, then turn-on with the tone at -40 dBm | 0.92 | 0.96 | 1.03 | V | extracted core |
| Turn-on time | references stepped to 0.5 mA, gain within 1 dB | 13.5 | 15.0 | 23.5 | ns | extracted core |
| Bias loop phase margin | both mirrors in place, both modes, 50 fF or 1 pF at the pins | 66.0 | 74.1 | 84.4 | deg | extracted core |
| Model S21 less transistor S21, largest | 28 GHz, both modes | 0.12 | 0.20 | 0.21 | dB | model |
| Model interstage zero | Y21 of the model's pair | 36.84 | 38.46 | 40.41 | GHz | model |
| Model noise figure | 28 GHz, high gain | 1.77 | 2.63 | 4.09 | dB | model |

The rejection band figure has no limit in the specification and is given for the receiver's planning. The interstage zero moves with the cap_cmim corners, from the slow corners' low end to the fast corners' high end.

## Noise

The noise figure is 1 plus the amplifier's own noise over kT0 with a noiseless 50 ohm source, from `.noise` on the extracted core. Q1's NFmin is that of its two units alone at their high-gain operating point, with the emitter grounded, from `.noise` at nine source admittances and a fit of the noise parameters (`make oppoint`, run of the same commit). The gap between the two is the noise of the input match, the emitter coil, the bias ballast and the later stages, and the mismatch of the 50 ohm source to Q1's optimum.

| corner | Q1 NFmin (dB) | Q1 optimum source (ohm) | LNA noise figure (dB) |
|---|---|---|---|
| tt | 0.89 | 80.9 +79.3j | 2.63 |
| slow_cold | 0.93 | 80.9 +77.7j | 2.78 |
| slow_hot | 1.46 | 72.9 +68.5j | 4.13 |
| fast_cold | 0.53 | 87.7 +90.3j | 1.77 |
| fast_hot | 0.86 | 80.3 +84.7j | 2.63 |

## Operating points

Collector current (mA), Vce (V) and Vbe (V) of every HBT at every corner, summed over a device's units, from `.op` on the extracted core with its coils and 0.5 mA references (`make oppoint`, run of the same commit). q1 has two units, q2 two and q3 seventeen in the extraction. m1 and m2 are the bias mirrors of stage 1 and stage 2.

High gain (low_gain at 0 V):

| HBT | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| q1 | 5.675 / 0.79 / 0.842 | 5.566 / 0.64 / 0.891 | 5.504 / 0.66 / 0.804 | 5.920 / 0.89 / 0.872 | 5.855 / 0.96 / 0.781 |
| q2 | 5.665 / 0.68 / 0.900 | 5.555 / 0.72 / 0.952 | 5.451 / 0.71 / 0.873 | 5.916 / 0.69 / 0.920 | 5.846 / 0.62 / 0.841 |
| q3 | 0.000 / 1.00 / 0.551 | 0.000 / 1.07 / 0.596 | 0.028 / 1.05 / 0.608 | 0.000 / 1.00 / 0.532 | 0.001 / 0.93 / 0.491 |
| q4 | 4.803 / 0.91 / 0.842 | 4.697 / 0.77 / 0.891 | 4.621 / 0.84 / 0.803 | 5.061 / 0.98 / 0.872 | 4.976 / 1.06 / 0.781 |
| q5 | 4.805 / 0.69 / 0.876 | 4.695 / 0.73 / 0.925 | 4.610 / 0.67 / 0.844 | 5.069 / 0.71 / 0.901 | 4.982 / 0.64 / 0.818 |
| qc | 0.401 / 0.66 / 0.837 | 0.385 / 0.67 / 0.884 | 0.356 / 0.62 / 0.793 | 0.450 / 0.70 / 0.871 | 0.426 / 0.63 / 0.778 |
| qp | 0.401 / 0.69 / 0.837 | 0.386 / 0.56 / 0.885 | 0.358 / 0.65 / 0.793 | 0.450 / 0.73 / 0.871 | 0.426 / 0.82 / 0.777 |
| qk | 0.000 / 0.84 / -0.000 | 0.000 / 0.88 / -0.000 | 0.000 / 0.79 / -0.000 | 0.000 / 0.87 / -0.000 | 0.000 / 0.78 / -0.000 |
| qm | -0.000 / -0.00 / -0.000 | -0.000 / -0.00 / -0.000 | -0.000 / -0.00 / -0.000 | -0.000 / -0.00 / -0.000 | -0.000 / -0.00 / -0.000 |
| m1_ref | 0.491 / 0.40 / 0.846 | 0.491 / 0.39 / 0.895 | 0.491 / 0.39 / 0.810 | 0.491 / 0.42 / 0.875 | 0.492 / 0.39 / 0.785 |
| m1_clamp | -0.000 / -0.47 / -0.468 | -0.000 / -0.53 / -0.532 | -0.000 / -0.48 / -0.482 | -0.000 / -0.46 / -0.465 | -0.000 / -0.41 / -0.405 |
| m1_sense | 0.002 / 1.16 / 0.677 | 0.004 / 1.05 / 0.765 | 0.008 / 0.84 / 0.660 | 0.000 / 1.24 / 0.645 | 0.001 / 1.22 / 0.553 |
| m2_ref | 0.491 / 0.39 / 0.846 | 0.491 / 0.38 / 0.895 | 0.491 / 0.38 / 0.810 | 0.491 / 0.42 / 0.875 | 0.492 / 0.39 / 0.785 |
| m2_clamp | -0.000 / -0.47 / -0.473 | -0.000 / -0.54 / -0.538 | -0.000 / -0.49 / -0.489 | -0.000 / -0.47 / -0.467 | -0.000 / -0.41 / -0.409 |
| m2_sense | 0.001 / 1.17 / 0.670 | 0.003 / 1.07 / 0.760 | 0.007 / 0.87 / 0.656 | 0.000 / 1.24 / 0.641 | 0.000 / 1.22 / 0.546 |

Low gain (low_gain at 1.2 V):

| HBT | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| q1 | 5.724 / 0.97 / 0.841 | 5.606 / 0.83 / 0.891 | 5.535 / 0.91 / 0.803 | 5.989 / 1.03 / 0.872 | 5.922 / 1.12 / 0.781 |
| q2 | 1.085 / 0.77 / 0.822 | 1.062 / 0.81 / 0.871 | 1.041 / 0.73 / 0.779 | 1.140 / 0.80 / 0.856 | 1.125 / 0.71 / 0.761 |
| q3 | 4.631 / 0.83 / 0.822 | 4.537 / 0.88 / 0.871 | 4.476 / 0.80 / 0.779 | 4.847 / 0.86 / 0.856 | 4.791 / 0.77 / 0.761 |
| q4 | 4.801 / 0.91 / 0.842 | 4.694 / 0.77 / 0.891 | 4.620 / 0.84 / 0.803 | 5.056 / 0.98 / 0.872 | 4.973 / 1.06 / 0.781 |
| q5 | 4.803 / 0.69 / 0.876 | 4.693 / 0.73 / 0.925 | 4.609 / 0.67 / 0.844 | 5.064 / 0.71 / 0.901 | 4.979 / 0.64 / 0.818 |
| qc | 0.000 / 0.59 / 0.324 | 0.000 / 0.69 / 0.439 | 0.000 / 0.45 / 0.205 | 0.000 / 0.72 / 0.435 | 0.000 / 0.47 / 0.191 |
| qp | 0.000 / 1.20 / 0.209 | 0.000 / 1.01 / 0.341 | 0.000 / 1.24 / 0.139 | 0.000 / 1.16 / 0.294 | 0.000 / 1.41 / 0.094 |
| qk | 0.012 / 0.21 / 0.731 | 0.009 / 0.34 / 0.787 | 0.012 / 0.14 / 0.671 | 0.012 / 0.29 / 0.780 | 0.014 / 0.09 / 0.661 |
| qm | 0.012 / 0.73 / 0.731 | 0.009 / 0.79 / 0.787 | 0.012 / 0.67 / 0.671 | 0.012 / 0.78 / 0.780 | 0.015 / 0.66 / 0.661 |
| m1_ref | 0.491 / 0.43 / 0.846 | 0.490 / 0.42 / 0.895 | 0.491 / 0.40 / 0.809 | 0.491 / 0.45 / 0.875 | 0.491 / 0.43 / 0.785 |
| m1_clamp | -0.000 / -0.44 / -0.436 | -0.000 / -0.51 / -0.506 | -0.000 / -0.46 / -0.464 | -0.000 / -0.43 / -0.427 | -0.000 / -0.37 / -0.368 |
| m1_sense | 0.004 / 1.10 / 0.704 | 0.006 / 0.97 / 0.777 | 0.011 / 0.77 / 0.667 | 0.001 / 1.27 / 0.707 | 0.002 / 1.20 / 0.602 |
| m2_ref | 0.491 / 0.39 / 0.846 | 0.491 / 0.38 / 0.895 | 0.491 / 0.38 / 0.810 | 0.491 / 0.42 / 0.875 | 0.492 / 0.39 / 0.785 |
| m2_clamp | -0.000 / -0.47 / -0.473 | -0.000 / -0.54 / -0.538 | -0.000 / -0.49 / -0.489 | -0.000 / -0.47 / -0.467 | -0.000 / -0.41 / -0.409 |
| m2_sense | 0.001 / 1.17 / 0.670 | 0.003 / 1.07 / 0.760 | 0.007 / 0.87 / 0.656 | 0.000 / 1.24 / 0.641 | 0.000 / 1.22 / 0.546 |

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
.model hg lna_model mode=0 rcoil=2.05251 lcoil=1.4e-10 mcoil=5.04e-11 rout=6.15752 lout=4.2e-10 ct=1.76687e-13 cout=7.31461e-14 rgg=0.055 cgg=4.0083e-12 rfeed=0.1 lfeed=2e-11 rstrap=0.1 lstrap=2e-11 rstrap2=0.1 lstrap2=2e-11 r1=33.6417 l1=3.31517e-10 c1=1.00974e-13 lg_r1=33.8258 lg_l1=3.14973e-10 lg_c1=9.14581e-14 gm1=0.100614 tau1=2.9202e-12 lg_tau1=2.33511e-12 lg_share=0.199926 bounce_s2=1.39144e-23 g1=0.00039467 cn1=1.67388e-13 g2=0.000384502 cn2=1.4044e-13 cp1=5.06505e-15 cp2=2.35429e-15 cc=5.77126e-14 rm=5.34829 lroute=1.41707e-11 ccoil=4.52322e-12 rtap=114.279 rbias=7.90308 cbias=6.16859e-13 lg_dg1=0.000211728 lg_dc1=-2.22122e-15 g5=0.00409809 cn5=1.23255e-14 cs5=2.23229e-14 cvout=1.1282e-12 rvout=27.5872 rsupply=0.0180978 csupply=4.56702e-12 r4=49.3912 l4=0 c4=7.21893e-14 gb4=0.00147295 gm2=0.106429 tau2=1.62118e-12 tau_coupling=1.59155e-12 input_g=-0.00719594 input_c=-3.15205e-14 reverse1_g=-1.5813e-05 reverse1_c=-4.23094e-16 bounce_g=0.126907 bounce_c=-4.82566e-14 cascode_g=-0.000142715 cascode_c=-2.82445e-15 base1_g=-0.0678726 base1_c=1.52006e-12 lg_base1_g=0.0560386 lg_base1_c=1.09611e-12 q4_g=-0.000749001 q4_c=2.66133e-14 base2_g=0.100887 base2_c=7.04075e-13 substrate2_g=-0.0233486 substrate2_c=2.70243e-13 reverse2_g=6.27038e-05 reverse2_c=-8.08169e-17 feedback1_g=4.87813e-05 feedback1_c=1.9978e-17 feedback2_g=-9.23357e-06 feedback2_c=5.35142e-17 vn1=5.26388e-19 vn2=3.36545e-19 imax1=0.0129448 imax2=0.00818609
.model lg lna_model mode=1 rcoil=2.05251 lcoil=1.4e-10 mcoil=5.04e-11 rout=6.15752 lout=4.2e-10 ct=1.76687e-13 cout=7.31461e-14 rgg=0.055 cgg=4.0083e-12 rfeed=0.1 lfeed=2e-11 rstrap=0.1 lstrap=2e-11 rstrap2=0.1 lstrap2=2e-11 r1=33.6417 l1=3.31517e-10 c1=1.00974e-13 lg_r1=33.8258 lg_l1=3.14973e-10 lg_c1=9.14581e-14 gm1=0.100614 tau1=2.9202e-12 lg_tau1=2.33511e-12 lg_share=0.199926 bounce_s2=1.39144e-23 g1=0.00039467 cn1=1.67388e-13 g2=0.000384502 cn2=1.4044e-13 cp1=5.06505e-15 cp2=2.35429e-15 cc=5.77126e-14 rm=5.34829 lroute=1.41707e-11 ccoil=4.52322e-12 rtap=114.279 rbias=7.90308 cbias=6.16859e-13 lg_dg1=0.000211728 lg_dc1=-2.22122e-15 g5=0.00409809 cn5=1.23255e-14 cs5=2.23229e-14 cvout=1.1282e-12 rvout=27.5872 rsupply=0.0180978 csupply=4.56702e-12 r4=49.3912 l4=0 c4=7.21893e-14 gb4=0.00147295 gm2=0.106429 tau2=1.62118e-12 tau_coupling=1.59155e-12 input_g=-0.00719594 input_c=-3.15205e-14 reverse1_g=-1.5813e-05 reverse1_c=-4.23094e-16 bounce_g=0.126907 bounce_c=-4.82566e-14 cascode_g=-0.000142715 cascode_c=-2.82445e-15 base1_g=-0.0678726 base1_c=1.52006e-12 lg_base1_g=0.0560386 lg_base1_c=1.09611e-12 q4_g=-0.000749001 q4_c=2.66133e-14 base2_g=0.100887 base2_c=7.04075e-13 substrate2_g=-0.0233486 substrate2_c=2.70243e-13 reverse2_g=6.27038e-05 reverse2_c=-8.08169e-17 feedback1_g=4.87813e-05 feedback1_c=1.9978e-17 feedback2_g=-9.23357e-06 feedback2_c=5.35142e-17 vn1=5.26388e-19 vn2=3.36545e-19 imax1=0.0129448 imax2=0.00818609
```

Parameters for the other corners are written by the same bench into `lna_model.cards` in its run folder.

## Layout

The core is drawn by `layout/lna_core.py`. It holds both stages, the mode switch and both bias mirrors, and every coil terminal is a labelled TopMetal2 port at its edge. The coils and their routes are not drawn.

| figure | value |
|---|---|
| size | 244.6 x 218.5 um |
| area (signoff, `lna_core.area_um2`) | 53451 um^2 |
| extracted wiring capacitance (signoff, `lna_core.wiring_fF`) | 1035.1 fF |
| DRC (kit deck) and LVS (Magic and netgen) | clean, in the same run |

![Drawn core](layout_core.png)

## Notes

- Every RF figure includes the mounting estimates of `benches/mounting.sp`: 20 pH and 0.1 ohm on each core ground strap (vss and vss2) and on the vcc feed, and 5 pH on the grounded end of each emitter coil. The stability rows are also met with twice these estimates. A carrier whose straps are longer than twice the estimates is outside what was simulated.
- The reference pins reach their mirrors through 1 kohm each, so the reference source's own capacitance does not act at RF.
- The bias loop phase margin is measured in place: each mirror's loop is cut at its helper's gate in the extracted core, with the whole LNA on its mounting, each pin fed by a PMOS mirror on vcc with 50 fF or 1 pF at the pin, in both modes. A source with more capacitance at the pin than 1 pF, or a source of other kind, was not simulated.
- A 0 dBm tone at rfin in standby draws several mA of rectified current while it lasts (the standby current row is taken with the tone at -40 dBm).
- Magic extracts no inductance, so the routes that carry coil current are entered as estimates in `circuits/lna.sp` (15 pH on the common return, 5 pH on each emitter).
- Touchstone files of the extracted core at every corner and mode are written by `make touchstone` into `build/touchstone/`.
