# Two-range 28 GHz LNA on IHP SG13G2

This hard IP is a two-stage npn13G2 low-noise amplifier for the n257 band (26.5 to 29.5 GHz) of a 5G millimetre-wave receiver. A static pin, `low_gain`, switches it from a high-gain mode for weak signals to a low-gain mode about 12 dB lower for strong ones. The interstage is a pair of coupled resonators whose own transmission zero rejects the 37 to 40 GHz band without a separate trap.

```
                          vcc                vcc                        vcc
                           |                  |                          |
                         vcoil (50 ohm)     vcoil                      vout (30 ohm)
                           |                  |                          |
                           L1  ~~ k=+0.36 ~~  L2                        Lout
                           |                  |                          |
 rfin -Lb- Cin -+- Q1 -+- Q2 -- n1 ---Cc--- n2 --Ct--+-- Q4 --- Q5 ----+- c5 --Cout-- rfout
                |      |                             |   |      |
         ballast|   Le1|  Q3 -- vcc          ballast |  Le2    vb2
          mirror 1    gnd  base: vb1 or parked    mirror 2
                           |
 low_gain -- Qm/Qk -- Qp (parking sink, cascoded by Qc) -- base of Q3
```

## Results

All figures are from one run, the `.ci/run` of a fresh clone of commit a32afec (2026-12-24), which calls `signoff run signoff/lna.toml`. They come from the schematic with estimated wire loads. No layout exists yet, so no figure comes from an extracted netlist. "Worst" is the worst of the five corners; the 30 mismatch samples at tt are included for S21 and the gain step.

| row | limit | tt | worst | at |
|---|---|---|---|---|
| high-gain S21, lowest 26.5 to 29.5 GHz | at least 11 dB | 18.3 dB | 13.7 dB | slow_hot |
| high-gain S11, highest in band | at most -8 dB | -12.8 dB | -10.9 dB | fast_hot |
| low-gain S11, highest in band | at most -8 dB | -10.4 dB | -8.8 dB | fast_cold |
| gain step at 28 GHz | 10 to 16 dB | 12.1 dB | 11.2 dB | tt, mismatch sample 19 |
| S21 at 28 GHz over S21 at 39 GHz | at least 15 dB (stretch 25) | 31.9 dB | 26.7 dB | fast_cold |
| Rollett K, 1 to 60 GHz, both modes | above 1 | 16067 | 11817 | slow_hot |
| abs(delta), 1 to 60 GHz, both modes | below 1 | 0.968 | 0.973 | fast_cold |
| mirror loop phase margin | at least 45 deg | 72.7 deg | 61.3 deg | fast_cold |
| high-gain noise figure at 28 GHz | at most 6 dB (stretch 4.5) | 2.62 dB | 3.92 dB | slow_hot |
| low-gain input 1 dB compression | at least -18 dBm | -14.4 dBm | -14.6 dBm | slow_cold |
| largest HBT Vce, both compression sweeps | at most 1.5 V | 1.38 V | 1.46 V | fast_cold |
| high-gain gain in transient | at least 11 dB | 21.0 dB | 16.6 dB | slow_hot |
| largest HBT Vce, supply ramp and mode changes | at most 1.5 V | 1.39 V | 1.44 V | fast_cold |
| supply power in high gain, references included | at most 26 mW | 21.6 mW | | tt only |
| model S21 at 28 GHz against transistors | within 1 dB | not built | | |

The model row is open, and every open item is listed in `signoff/pending`. The project adds five rows of its own to the configuration: the high-gain S21 and the gain step at every corner (the locked rows carry mismatch samples, which signoff runs at tt alone), the largest Vce in high gain up to the strongest low-gain input, the depth to which Q3's base is parked after a return from low gain (0.36 V at tt, 0.30 V at slow_hot), and the largest Vce of the mirrors while both references rise slowly from zero (1.25 V at tt, 1.31 V at fast_hot). The same run is the source of these figures.

![S-parameters at tt](doc/sparam_tt.png)

![Compression at tt](doc/p1db_tt.png)

Both plots are written by `doc/plot_results.py` from the run folder of that CI run.

## Ports

| port | direction | value |
|---|---|---|
| rfin | in | 50 ohm, DC-blocked by Cin |
| rfout | out | 50 ohm, DC-blocked by Cout |
| vcc, gnd | supply | 1.71 to 1.89 V |
| iref1, iref2 | in | 0.5 mA each into the pin, which sits near 2 Vbe (1.5 to 1.8 V), so the source needs compliance above vcc |
| low_gain | in | static, 0 V high gain, 1.2 V low gain, draws about 10 uA at 1.2 V and tolerates vcc |

The lumped coils (Lb, Le1, L1 and L2, Le2, Lout) lie outside the drawn core, as `circuits/lna.sp` shows. Each is modelled with Q = 12 at 28 GHz.

## Circuit

| file | contents |
|---|---|
| `circuits/lna_core.sp` | the core: Q1 to Q5, the steering device Q3 in seven units, the mode switch, both cascode lines, both bias decouplings and ballasts, every rppd and cap_cmim |
| `circuits/bias_mirror.sp` | beta-helper mirror, two instances: diode-connected HBT above the reference, helper follower, dominant-pole capacitor |
| `circuits/coil.sp`, `circuits/coupled_coils.sp` | lumped coils, the pair with K = +0.36 |
| `circuits/lna.sp` | top level with the coils |

Q1 (two Nx=6 devices at 5.6 mA) drives the cascode Q2 (two Nx=2 units) and the steering device Q3 (seven units, 17 emitters). In low gain both bases sit on vb1 and Q3 takes about 17/21 of the DC current into vcc. In high gain Qp pulls 0.35 mA through Q3's 1 kohm base feed and parks it about 0.35 V below Q2's base. The coupled coils return to vcoil, 0.3 V below vcc, and the output coil to vout, 0.15 V below vcc, so Q2 and Q5 stay under 1.5 V when a strong signal arrives in high gain. The coil pair's joined end returns through Rm (4.9 ohm of rppd), which keeps the interstage zero in spite of the coils' loss. Q4 (Nx=10, 4.9 mA) is fed from n2 through a 96 fF tap. The design notes in `doc/design_notes.md` record what failed on the way, and `doc/design_review.rst` records the review findings and the runs that cover them.

## Verification

`signoff` is a required tool. It runs the benches at the five locked corners (tt; slow_cold and slow_hot at ss, wcs and 1.71 V; fast_cold and fast_hot at ff, bcs and 1.89 V; -20 and 85 C) and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. The run ends `SIGNOFF OPEN` while anything in `signoff/pending` is open.

| command | what it does |
|---|---|
| `make sim` | every bench once at tt, then one table of the rows they judge |
| `make check` | the measurement tests (pytest), then `signoff run signoff/lna.toml` |
| `make corners` | every bench at every corner, one at a time, logs in `build/corners` |
| `make rules` | LU.b and the wide-line spacing of `build/gds/lna_core.gds`, measured by `layout/rules.py` |
| `make crossings` | the sparam and mirror benches at the four crossings in `crossings/lna.toml`, outside CI (`doc/crossings.md`) |

The benches are plain ngspice decks in `benches/`, and the Python measurements in `measure/` read the raw files they write. Each measurement fails on a missing or truncated raw file and has tests with known answers in `tests/`.

| bench | analysis | figures |
|---|---|---|
| sparam | .sp 1 to 70 GHz, both modes | S21, S11, gain step, rejection, K and abs(delta) |
| noise | .noise 24 to 32 GHz in high gain, noiseless source resistor | noise figure at 28 GHz |
| p1db | eight 28 GHz transients of 8 ns in each mode, from -40 to -9 dBm | input 1 dB points, largest Vce |
| function | 220 ns transient: vcc ramp over 20 ns, references from 20 to 40 ns, -40 dBm tone from 40 ns, low gain from 100 to 160 ns | gain in each mode, power, largest Vce, Q3's park depth, Q1 and Q4 bias |
| mirror | loop gain by Tian's method with and without the bench's 1 pF | phase margin |
| mirror_ramp | both references from 0 to 0.5 mA over 2 us | largest Vce of the mirrors and output devices |

CI runs `.ci/run`, which installs what the checks use, calls `make check` and prints `signoff/pending`. On a fresh clone of commit a32afec it took 222 s from start to end on this machine (8 cores), of which the sign-off's spec check took 201 s and the tests 18 s.

## Packages

numpy, scikit-rf, pytest and klayout from PyPI (`requirements.txt`), installed by `.ci/run`. matplotlib is needed only to redraw the plots. The kit is IHP SG13G2 under `$PDK_ROOT`, with ngspice 45.
