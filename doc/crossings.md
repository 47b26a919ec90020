# Crossings

The five locked corners move process, supply, temperature and the passive corners together. We also ran the shortest bench of each block at four crossings of those ranges, to see whether a block depends on a combination that no locked corner holds. The crossings are defined in `crossings/lna.toml`, which lies outside `signoff/` so that CI never runs it, and `make crossings` runs them after drawing the core. The sparam bench covers the amplifier and the mirror bench covers the two bias loops.

| crossing | process | supply | temperature | rppd, cap_cmim | npn13G2 |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.89 V | -20 C | wcs | wcs |
| fast_hot_low | ff | 1.71 V | 85 C | bcs | bcs |
| passives_slow | tt | 1.8 V | 27 C | wcs | bcs |
| passives_fast | tt | 1.8 V | 27 C | bcs | wcs |

## Results

All figures come from one `make crossings` run of commit 61f7beb (2026-12-26), whose core holds c4 in standby and has Le1 at 20 pH. The core was simulated from its Magic extraction, with the lumped coils, the route estimates of `circuits/lna.sp` and the mounting estimates of `benches/mounting.sp` (both core ground straps, the vcc feed and the emitter coils' vias). The mirror bench measures both loops in place in the whole LNA on that extraction, in both modes and with 50 fF and 1 pF at the pins.

| row | limit | slow_cold_high | fast_hot_low | passives_slow | passives_fast |
|---|---|---|---|---|---|
| high-gain S21, lowest in band | at least 11 dB | 20.0 dB | 22.6 dB | 23.9 dB | 19.3 dB |
| high-gain S11, highest in band | at most -8 dB | -10.7 dB | -9.8 dB | -10.6 dB | -9.8 dB |
| low-gain S11, highest in band | at most -8 dB | -10.7 dB | -9.5 dB | -10.3 dB | -10.2 dB |
| gain step at 28 GHz | 10 to 16 dB | 13.4 dB | 14.5 dB | 14.3 dB | 13.5 dB |
| rejection, S21 at 28 GHz over 39 GHz | at least 15 dB | 37.7 dB | 32.9 dB | 36.3 dB | 33.2 dB |
| rejection, lowest over 37 to 40 GHz | none | 35.9 dB | 21.7 dB | 34.7 dB | 22.3 dB |
| Rollett K, lowest, worse mode | above 1 | 6.7 | 4.9 | 4.1 | 8.0 |
| abs(delta), highest, worse mode | below 1 | 0.969 | 0.973 | 0.972 | 0.970 |
| interstage zero | 35 to 43 GHz | 37.29 GHz | 40.84 GHz | 37.22 GHz | 40.97 GHz |
| mirror phase margin, worst of the eight loops | at least 45 deg | 76.7 deg | 72.7 deg | 79.4 deg | 68.2 deg |

Every row is met at every crossing.

- The zero follows the capacitor corner: 37.2 to 37.3 GHz wherever cap_cmim is at wcs and 40.8 to 41.0 GHz wherever it is at bcs.
- Mending on the way: with Rm at 4.9 ohm (l = 1.23 um each), the first run of the redrawn core with its mounting found no zero at passives_fast, where the dip at 40.9 GHz was only 3.4 dB deep, although the rejection at 39 GHz was 33.7 dB. Sweeping Rm on the extracted core over the five corners and the four crossings kept the zero everywhere from l = 1.3 to 1.5 um, and lost it at the fast corners below and at the slow ones above. Rm is now 5.4 ohm (l = 1.40 um), the middle of that range. The case stays covered by the zero rows at the locked corners, which run on the same Rm.
- The band rejection is lowest where the zero sits near 41 GHz, because 37 GHz then lies on the near skirt of the zero. The locked 39 GHz figure stays above 32 dB.

## Mixer

The mixer bench ran at the same four crossings and at two more, with the LO 3 dB under and over its -6 dBm per side at tt, from `crossings/mixer.toml` (`make mixer-crossings`). All figures come from one run of that configuration on the circuit of commit 500e0c3 (2026-12-25), with the mixer simulated from its schematic with its estimated wire loads and the mounting estimates. It was rerun after the mirrors' mend, because the mixer's reference mirror is the same subcircuit.

| row | limit | slow_cold_high | fast_hot_low | passives_slow | passives_fast | lo_weak | lo_strong |
|---|---|---|---|---|---|---|---|
| conversion gain, 2 GHz IF | at least 0 dB | 3.22 dB | 2.56 dB | 4.20 dB | 1.64 dB | 2.44 dB | 3.16 dB |
| conversion gain, 3.5 GHz IF | at least 0 dB | 2.68 dB | 2.09 dB | 3.69 dB | 1.15 dB | 1.93 dB | 2.66 dB |
| conversion gain, 5 GHz IF | at least 0 dB | 2.06 dB | 1.59 dB | 3.11 dB | 0.61 dB | 1.36 dB | 2.10 dB |
| LO at rf, no mismatch | at most -60 dBm | -146.5 dBm | -146.9 dBm | -146.1 dBm | -136.1 dBm | -148.1 dBm | -145.8 dBm |
| reference pin below vcc | at least 0.25 V | 0.97 V | 0.84 V | 0.89 V | 0.90 V | 0.90 V | 0.90 V |
| standby current, LO on | at most 0.2 mA | 0.130 mA | 0.153 mA | 0.135 mA | 0.141 mA | 0.137 mA | 0.139 mA |
| largest HBT Vce, ramp and tones | at most 1.5 V | 1.38 V | 1.22 V | 1.30 V | 1.29 V | 1.30 V | 1.30 V |
| largest sg13_lv pair, ramp and tones | at most 1.2 V | 1.01 V | 0.91 V | 0.97 V | 0.93 V | 0.95 V | 0.95 V |
| largest HBT Vce in standby, LO on | at most 1.5 V | 1.22 V | 1.09 V | 1.19 V | 1.16 V | 1.16 V | 1.16 V |
| largest sg13_lv pair in standby, LO on | at most 1.2 V | 0.83 V | 0.79 V | 0.81 V | 0.81 V | 0.81 V | 0.81 V |

Every row is met at every crossing, so nothing was mended for them. The gain is lowest with the passives at bcs against slow transistors (passives_fast), where the smaller IF capacitors and Cin of the bcs corner still leave 0.6 dB at 5 GHz. The power row is judged at tt alone; the bench printed 14.7 to 17.1 mW here.
