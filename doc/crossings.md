# Crossings

The five locked corners move process, supply, temperature and the passive corners together. We also ran the shortest bench of each block at four crossings of those ranges, to see whether a block depends on a combination that no locked corner holds. The crossings are defined in `crossings/lna.toml`, which lies outside `signoff/` so that CI never runs it, and `make crossings` runs them after drawing the core. The sparam bench covers the amplifier and the mirror bench covers the two bias loops.

| crossing | process | supply | temperature | rppd, cap_cmim | npn13G2 |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.89 V | -20 C | wcs | wcs |
| fast_hot_low | ff | 1.71 V | 85 C | bcs | bcs |
| passives_slow | tt | 1.8 V | 27 C | wcs | bcs |
| passives_fast | tt | 1.8 V | 27 C | bcs | wcs |

## Results

All figures come from one `make crossings` run of commit c0ff867 (2026-12-25). The core was simulated from its Magic extraction, with the lumped coils, the route estimates of `circuits/lna.sp` and the mounting estimate of the sparam bench. The mirror bench simulates the mirror's schematic with its wire estimates.

| row | limit | slow_cold_high | fast_hot_low | passives_slow | passives_fast |
|---|---|---|---|---|---|
| high-gain S21, lowest in band | at least 11 dB | 17.8 dB | 21.0 dB | 21.9 dB | 17.8 dB |
| high-gain S11, highest in band | at most -8 dB | -11.9 dB | -15.0 dB | -16.3 dB | -11.6 dB |
| low-gain S11, highest in band | at most -8 dB | -15.8 dB | -14.5 dB | -15.3 dB | -14.7 dB |
| gain step at 28 GHz | 10 to 16 dB | 12.5 dB | 13.4 dB | 13.3 dB | 12.5 dB |
| rejection, S21 at 28 GHz over 39 GHz | at least 15 dB | 37.5 dB | 34.6 dB | 36.9 dB | 35.3 dB |
| rejection, lowest over 37 to 40 GHz | none | 35.6 dB | 23.4 dB | 35.0 dB | 24.1 dB |
| Rollett K, lowest, worse mode | above 1 | 1443 | 1242 | 1020 | 1680 |
| abs(delta), highest, worse mode | below 1 | 0.962 | 0.966 | 0.966 | 0.960 |
| interstage zero | 35 to 43 GHz | 37.05 GHz | 40.64 GHz | 37.05 GHz | 40.65 GHz |
| mirror phase margin, worse loop | at least 45 deg | 75.2 deg | 69.2 deg | 66.6 deg | 77.8 deg |

Every row is met at every crossing, so no block needed mending and no project row was added.

- The zero follows the capacitor corner alone: 37.05 GHz wherever cap_cmim is at wcs and 40.65 GHz wherever it is at bcs, whatever the transistors do. The same two values appear at the locked corners.
- The band rejection is lowest where the zero sits at 40.6 GHz, because 37 GHz then lies on the near skirt of the zero. The locked 39 GHz figure stays above 34 dB.
- The high-gain S21 is lowest with slow transistors (slow_cold_high and passives_fast), and the supply plays little part: 17.8 dB at 1.89 V against 17.5 dB at 1.71 V at slow_cold.
