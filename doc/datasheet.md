<!-- Written by doc/datasheet.py from doc/datasheet_template.md; edit the template. -->

# Two-range 28 GHz LNA, datasheet

The IP is a two-stage npn13G2 low-noise amplifier on IHP SG13G2 for the n257 band (26.5 to 29.5 GHz). A static pin selects a high-gain mode for weak signals or a low-gain mode about 13 dB lower for strong ones, with the input match held in both. A coupled-resonator interstage places its own transmission zero near 39 GHz, so the amplifier rejects the 37 to 40 GHz band without a separate trap. It is delivered as a drawn core with its lumped coils as a SPICE netlist, a Verilog-A model and Touchstone files.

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
| gnd | supply | ground, taken as ideal in every simulation (see the notes) |
| iref1, iref2 | input | 0.5 mA each into the pin. The pin sits near 2 Vbe (1.5 to 1.8 V), so the source needs compliance above vcc |
| low_gain | input | static CMOS level, 0 V high gain, 1.2 V low gain, about 10 uA at 1.2 V, tolerates vcc |

The core's other ports (in, e1, n1, n2, ret, e4, c5, vout) connect the lumped coils of `circuits/lna.sp`, each modelled with Q = 12 at 28 GHz.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vcc | 1.71 | 1.80 | 1.89 | V |
| junction temperature | -20 | 27 | 85 | C |
| reference currents iref1, iref2 | | 0.5 | | mA |
| low_gain, high gain | | 0 | | V |
| low_gain, low gain | | 1.2 | | V |

Only 0 V and 1.2 V on low_gain were simulated. The five corners are tt (1.8 V, 27 C), slow_cold and slow_hot (ss, wcs resistors, capacitors and HBTs, 1.71 V, -20 and 85 C) and fast_cold and fast_hot (ff, bcs, 1.89 V, -20 and 85 C).

## Electrical characteristics

All figures come from one run, `make check` on commit a148338 (2026-12-25), whose `signoff run signoff/lna.toml` ended SIGNOFF PASS, and `make oppoint` on the same commit. Min and max are over the five corners, typ is tt. Mismatch was run at tt for the gain and the gain step only, over 30 samples, as the README records. "Extracted core" means the Magic extraction of the drawn core (wiring capacitance, no wire resistance or inductance) with the lumped coils and the route and supply estimates of the benches. "Model" means the Verilog-A model with the parameters that the model bench fitted at that corner on the extracted core. "Mirror schematic" means the bias mirror alone with its wire estimates.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| High-gain S21, lowest in band | 26.5 to 29.5 GHz | 14.3 | 21.0 | 24.2 | dB | extracted core |
| High-gain S21 | 28 GHz | 17.3 | 21.4 | 24.8 | dB | extracted core |
| Low-gain S21 | 28 GHz | 4.7 | 8.5 | 11.5 | dB | extracted core |
| Gain step | 28 GHz | 12.4 | 13.0 | 13.4 | dB | extracted core |
| High-gain S11, highest in band | 26.5 to 29.5 GHz | -18.6 | -13.2 | -10.2 | dB | extracted core |
| Low-gain S11, highest in band | 26.5 to 29.5 GHz | -15.7 | -15.7 | -12.9 | dB | extracted core |
| Rejection | S21 at 28 GHz over S21 at 39 GHz, high gain | 34.2 | 51.4 | 51.4 | dB | extracted core |
| Rejection, lowest over 37 to 40 GHz | high gain | 22.9 | 33.0 | 35.9 | dB | extracted core |
| Interstage zero | high-gain S21 | 37.04 | 38.70 | 40.65 | GHz | extracted core |
| Rollett K, lowest | 1 to 60 GHz, high gain | 902 | 1331 | 1975 |  | extracted core |
| Rollett K, lowest | 1 to 60 GHz, low gain | 2213 | 3049 | 4262 |  | extracted core |
| abs(delta), highest | 1 to 60 GHz, high gain | 0.952 | 0.964 | 0.969 |  | extracted core |
| abs(delta), highest | 1 to 60 GHz, low gain | 0.950 | 0.962 | 0.968 |  | extracted core |
| Noise figure | 28 GHz, high gain | 1.85 | 2.76 | 4.34 | dB | extracted core |
| Input 1 dB compression | 28 GHz, low gain | -14.6 | -14.2 | -13.1 | dBm | extracted core |
| Input 1 dB compression | 28 GHz, high gain | -26.5 | -23.1 | -20.0 | dBm | extracted core |
| Input IP3 | two tones at 28.00 and 28.01 GHz, high gain | -18.0 | -14.0 | -10.0 | dBm | model |
| Input IP3 | two tones at 28.00 and 28.01 GHz, low gain | -5.8 | -4.5 | -3.9 | dBm | model |
| High-gain gain in transient | -40 dBm at 28 GHz, after a mode change | 17.2 | 21.4 | 24.7 | dB | extracted core |
| Supply power | high gain, references included | 20.4 | 21.7 | 23.3 | mW | extracted core |
| Largest HBT Vce | both compression sweeps | 1.26 | 1.30 | 1.41 | V | extracted core |
| Largest HBT Vce | supply ramp and mode changes | 1.36 | 1.41 | 1.46 | V | extracted core |
| Bias loop phase margin | both mirrors, with and without 1 pF | 61.3 | 72.7 | 82.7 | deg | mirror schematic |
| Model S21 less transistor S21, largest | 28 GHz, both modes | 0.18 | 0.20 | 0.37 | dB | model |
| Model interstage zero | Y21 of the model's pair | 37.04 | 38.68 | 40.62 | GHz | model |
| Model noise figure | 28 GHz, high gain | 1.78 | 2.63 | 4.08 | dB | model |

The rejection band figure has no limit in the specification and is given for the receiver's planning. The interstage zero moves with the cap_cmim corners, from the slow corners' low end to the fast corners' high end.

## Noise

The noise figure is 1 plus the amplifier's own noise over kT0 with a noiseless 50 ohm source, from `.noise` on the extracted core. Q1's NFmin is that of its two units alone at their high-gain operating point, with the emitter grounded, from `.noise` at nine source admittances and a fit of the noise parameters (`make oppoint`, run of the same commit). The gap between the two is the noise of the input match, the emitter coil, the bias ballast and the later stages, and the mismatch of the 50 ohm source to Q1's optimum.

| corner | Q1 NFmin (dB) | Q1 optimum source (ohm) | LNA noise figure (dB) |
|---|---|---|---|
| tt | 0.89 | 80.9 +79.5j | 2.76 |
| slow_cold | 0.93 | 80.9 +77.7j | 2.95 |
| slow_hot | 1.47 | 72.8 +67.5j | 4.34 |
| fast_cold | 0.53 | 87.5 +92.1j | 1.85 |
| fast_hot | 0.85 | 80.3 +85.3j | 2.74 |

## Operating points

Collector current (mA), Vce (V) and Vbe (V) of every HBT at every corner, summed over a device's units, from `.op` on the extracted core with its coils and 0.5 mA references (`make oppoint`, run of the same commit). q1 has two units, q2 two and q3 seventeen in the extraction. m1 and m2 are the bias mirrors of stage 1 and stage 2.

High gain (low_gain at 0 V):

| HBT | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| q1 | 5.628 / 0.79 / 0.842 | 5.574 / 0.64 / 0.891 | 5.720 / 0.64 / 0.806 | 5.569 / 0.90 / 0.870 | 5.744 / 0.96 / 0.780 |
| q2 | 5.617 / 0.69 / 0.900 | 5.562 / 0.73 / 0.952 | 5.672 / 0.71 / 0.876 | 5.565 / 0.70 / 0.917 | 5.735 / 0.63 / 0.840 |
| q3 | 0.000 / 1.00 / 0.547 | 0.000 / 1.07 / 0.590 | 0.022 / 1.06 / 0.600 | 0.000 / 0.99 / 0.541 | 0.001 / 0.93 / 0.489 |
| q4 | 4.831 / 0.91 / 0.842 | 4.763 / 0.77 / 0.891 | 4.840 / 0.84 / 0.806 | 4.869 / 0.99 / 0.871 | 4.959 / 1.06 / 0.781 |
| q5 | 4.824 / 0.69 / 0.876 | 4.754 / 0.73 / 0.926 | 4.821 / 0.66 / 0.847 | 4.867 / 0.72 / 0.899 | 4.953 / 0.64 / 0.817 |
| qc | 0.404 / 0.66 / 0.837 | 0.391 / 0.67 / 0.885 | 0.373 / 0.60 / 0.795 | 0.435 / 0.71 / 0.870 | 0.426 / 0.63 / 0.778 |
| qp | 0.404 / 0.68 / 0.837 | 0.392 / 0.56 / 0.885 | 0.374 / 0.65 / 0.795 | 0.435 / 0.73 / 0.870 | 0.426 / 0.82 / 0.777 |
| qk | 0.000 / 0.84 / 0.000 | 0.000 / 0.89 / 0.000 | 0.000 / 0.80 / 0.000 | 0.000 / 0.87 / 0.000 | 0.000 / 0.78 / 0.000 |
| qm | 0.000 / 0.00 / 0.000 | 0.000 / 0.00 / 0.000 | 0.000 / 0.00 / 0.000 | 0.000 / 0.00 / 0.000 | 0.000 / 0.00 / 0.000 |
| m1_diode | 0.483 / 0.84 / 0.843 | 0.482 / 0.89 / 0.892 | 0.482 / 0.81 / 0.807 | 0.483 / 0.87 / 0.872 | 0.485 / 0.78 / 0.783 |
| m1_ref | 0.484 / 0.79 / 0.844 | 0.482 / 0.86 / 0.892 | 0.484 / 0.79 / 0.807 | 0.483 / 0.82 / 0.873 | 0.485 / 0.71 / 0.783 |
| m1_helper | 0.047 / 0.93 / 0.768 | 0.054 / 0.79 / 0.827 | 0.060 / 0.83 / 0.725 | 0.043 / 1.01 / 0.809 | 0.036 / 1.09 / 0.689 |
| m2_diode | 0.483 / 0.84 / 0.843 | 0.482 / 0.89 / 0.892 | 0.482 / 0.81 / 0.807 | 0.483 / 0.87 / 0.872 | 0.485 / 0.78 / 0.783 |
| m2_ref | 0.484 / 0.79 / 0.844 | 0.482 / 0.86 / 0.892 | 0.484 / 0.79 / 0.807 | 0.483 / 0.82 / 0.873 | 0.485 / 0.71 / 0.783 |
| m2_helper | 0.045 / 0.93 / 0.767 | 0.052 / 0.79 / 0.827 | 0.056 / 0.83 / 0.722 | 0.043 / 1.01 / 0.809 | 0.035 / 1.09 / 0.688 |

Low gain (low_gain at 1.2 V):

| HBT | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| q1 | 5.690 / 0.97 / 0.841 | 5.625 / 0.83 / 0.891 | 5.758 / 0.91 / 0.805 | 5.655 / 1.03 / 0.870 | 5.825 / 1.12 / 0.780 |
| q2 | 1.079 / 0.77 / 0.822 | 1.065 / 0.81 / 0.871 | 1.083 / 0.73 / 0.780 | 1.077 / 0.80 / 0.855 | 1.106 / 0.71 / 0.760 |
| q3 | 4.604 / 0.83 / 0.822 | 4.551 / 0.88 / 0.871 | 4.656 / 0.80 / 0.781 | 4.576 / 0.86 / 0.855 | 4.713 / 0.77 / 0.760 |
| q4 | 4.831 / 0.91 / 0.842 | 4.763 / 0.77 / 0.891 | 4.840 / 0.84 / 0.806 | 4.869 / 0.99 / 0.871 | 4.959 / 1.06 / 0.781 |
| q5 | 4.824 / 0.69 / 0.876 | 4.754 / 0.73 / 0.926 | 4.821 / 0.66 / 0.847 | 4.867 / 0.72 / 0.899 | 4.953 / 0.64 / 0.817 |
| qc | 0.000 / 0.59 / 0.324 | 0.000 / 0.69 / 0.439 | 0.000 / 0.45 / 0.207 | 0.000 / 0.72 / 0.435 | 0.000 / 0.47 / 0.191 |
| qp | 0.000 / 1.20 / 0.210 | 0.000 / 1.01 / 0.342 | 0.000 / 1.24 / 0.143 | 0.000 / 1.16 / 0.292 | 0.000 / 1.41 / 0.094 |
| qk | 0.012 / 0.21 / 0.731 | 0.009 / 0.34 / 0.787 | 0.012 / 0.14 / 0.671 | 0.012 / 0.29 / 0.780 | 0.014 / 0.09 / 0.661 |
| qm | 0.012 / 0.73 / 0.731 | 0.009 / 0.79 / 0.787 | 0.012 / 0.67 / 0.671 | 0.012 / 0.78 / 0.780 | 0.015 / 0.66 / 0.661 |
| m1_diode | 0.483 / 0.84 / 0.843 | 0.482 / 0.89 / 0.892 | 0.482 / 0.81 / 0.807 | 0.483 / 0.87 / 0.872 | 0.484 / 0.78 / 0.783 |
| m1_ref | 0.483 / 0.80 / 0.844 | 0.482 / 0.86 / 0.892 | 0.484 / 0.80 / 0.807 | 0.483 / 0.82 / 0.873 | 0.485 / 0.72 / 0.783 |
| m1_helper | 0.058 / 0.93 / 0.774 | 0.063 / 0.79 / 0.831 | 0.071 / 0.83 / 0.730 | 0.055 / 1.01 / 0.815 | 0.049 / 1.09 / 0.700 |
| m2_diode | 0.483 / 0.84 / 0.843 | 0.482 / 0.89 / 0.892 | 0.482 / 0.81 / 0.807 | 0.483 / 0.87 / 0.872 | 0.485 / 0.78 / 0.783 |
| m2_ref | 0.484 / 0.79 / 0.844 | 0.482 / 0.86 / 0.892 | 0.484 / 0.79 / 0.807 | 0.483 / 0.82 / 0.873 | 0.485 / 0.71 / 0.783 |
| m2_helper | 0.045 / 0.93 / 0.767 | 0.052 / 0.79 / 0.827 | 0.056 / 0.83 / 0.722 | 0.043 / 1.01 / 0.809 | 0.035 / 1.09 / 0.688 |

## Plots

![S-parameters at the five corners](sparam_corners.png)

![Noise figure over the band](noise_hg_corners.png)

![Compression at 28 GHz](p1db_corners.png)

These three are drawn by `doc/plot_datasheet.py` (`make plots`) from the folders of the full signoff run named above.

![Model from 1 to 70 GHz](model_wideband.png)

![Model two-tone products](model_iip3.png)

These two are drawn by `measure/sweeps.py` (`make wideband`, `make iip3`), whose runs are recorded in `doc/sweeps.md` with their date and commit. The wideband plot shows the transistors' high-gain and low-gain S21 at tt beside the model.

## Verilog-A model

`model/lna.va` is compiled by OpenVAF (`make model`) and loaded in ngspice with `pre_osdi` or an `osdi` line in `.spiceinit`. The instance has three terminals (rfin, rfout, gnd) and no DC operating point, so it is used in AC, S-parameter, noise and transient benches with 50 ohm terminations. Every parameter is a model parameter.

| group | equations |
|---|---|
| stage 1 | series r1, l1, c1 at the input. The current into n1 is share x imax1 tanh(gm1 v(c1) / imax1), with share 1 in high gain and lg_share in low gain |
| interstage | shunts g1, cn1 at n1 and g2, cn2 at n2, Cc between them. The pair has Z11 = rcoil + s lcoil + Zc and Z12 = s mcoil + Zc, with the common return Zc = rm + s ldec + 1/(s cdec). Ct couples n2 to Q4's base |
| stage 2 | series r4, l4, c4 at Q4's base. The current into c5 is imax2 tanh(gm2 v(c4) / imax2) |
| output | shunts g5, cn5 and the coil lout with its loss rout at c5, then Cout to rfout |
| noise | vn1 in series with the input and vn2 at Q4's base (V^2/Hz), thermal noise of rcoil, rm and g2 |

The model bench (`measure/model.py`) cuts the extracted core apart at n1, n2 and Q4's base and simulates each stage, the pair, Lout, Ct and Cout alone at the corner being judged. It fits the input and Q4's base to series R, L and C from 24 to 32 GHz, the node shunts and the common return from 24 to 44 GHz, each stage's transconductance at 28 GHz, and the tanh limits from 28 GHz transients at five levels. The cards it fitted at tt in the run above:

```
.model hg lna_model mode=0 rcoil=2.05251 lcoil=1.4e-10 mcoil=5.04e-11 rout=6.15752 lout=4.2e-10 ct=9.60757e-14 cout=7.31461e-14 r1=37.572 l1=3.29099e-10 c1=1.11362e-13 gm1=0.0971621 lg_share=0.230211 cc=5.54124e-14 g1=0.000674419 cn1=1.84295e-13 g2=0.000561881 cn2=1.73509e-13 rm=4.89072 ldec=1.39964e-11 cdec=4.10418e-12 r4=26.201 l4=5.90657e-12 c4=1.03485e-13 g5=0.00525354 cn5=3.19176e-14 gm2=0.101825 vn1=5.36161e-19 vn2=3.36851e-19 imax1=0.0139347 imax2=0.00842477
.model lg lna_model mode=1 rcoil=2.05251 lcoil=1.4e-10 mcoil=5.04e-11 rout=6.15752 lout=4.2e-10 ct=9.60757e-14 cout=7.31461e-14 r1=37.572 l1=3.29099e-10 c1=1.11362e-13 gm1=0.0971621 lg_share=0.230211 cc=5.54124e-14 g1=0.000674419 cn1=1.84295e-13 g2=0.000561881 cn2=1.73509e-13 rm=4.89072 ldec=1.39964e-11 cdec=4.10418e-12 r4=26.201 l4=5.90657e-12 c4=1.03485e-13 g5=0.00525354 cn5=3.19176e-14 gm2=0.101825 vn1=5.36161e-19 vn2=3.36851e-19 imax1=0.0139347 imax2=0.00842477
```

Parameters for the other corners are written by the same bench into `lna_model.cards` in its run folder.

## Layout

The core is drawn by `layout/lna_core.py`. It holds both stages, the mode switch and both bias mirrors, and every coil terminal is a labelled TopMetal2 port at its edge. The coils and their routes are not drawn.

| figure | value |
|---|---|
| size | 201.6 x 216.1 um |
| area (signoff, `lna_core.area_um2`) | 43563 um^2 |
| extracted wiring capacitance (signoff, `lna_core.wiring_fF`) | 679.5 fF |
| DRC (kit deck) and LVS (Magic and netgen) | clean, in the same run |

![Drawn core](layout_core.png)

## Notes

- ngspice takes the net gnd as its ground node, so the IP's ground return is ideal in every simulation. The receiver's ground must be low in inductance, because about 7 pH in Q1's emitter path uses up the low-gain S11 margin at fast_cold.
- Magic extracts no inductance, so the routes that carry coil current are entered as estimates in `circuits/lna.sp` (15 pH on the common return, 5 pH on each emitter).
- Touchstone files of the extracted core at every corner and mode are written by `make touchstone` into `build/touchstone/`.
