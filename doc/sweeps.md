# Long sweeps of the model

Written by `measure/sweeps.py` (`make iip3`, `make wideband`), which keeps its runs in `build/sweeps/`. Each section names the date and commit of its run. Figures come from the Verilog-A model with the parameters that the model bench fitted at each corner on the extracted core, except where a column says transistors.

## Two-tone IIP3

Run of 2026-12-25, commit b07fcca. Two tones of equal available power at 28.00 and 28.01 GHz, 100 ns analysed after 10 ns, levels from -50 to -20 dBm per tone in high gain and -40 to -10 dBm in low gain. IIP3 is the mean intercept of the 3 weakest levels, whose products must rise 1:1 and 3:1 within 1.5 dB. The model bench's own IIP3 (two levels) is beside it.

| corner | high gain IIP3 (dBm) | bench | low gain IIP3 (dBm) | bench |
|---|---|---|---|---|
| tt | -13.97 | -13.95 | -4.49 | -4.46 |
| slow_cold | -12.69 | -12.68 | -4.52 | -4.50 |
| slow_hot | -10.02 | -10.01 | -5.01 | -4.98 |
| fast_cold | -18.04 | -18.00 | -5.86 | -5.83 |
| fast_hot | -14.57 | -14.55 | -3.95 | -3.93 |

## Wideband S-parameters

Run of 2026-12-25, commit b07fcca with uncommitted changes. S-parameters of the model from 1 to 70 GHz in 0.5 GHz steps. The difference to the transistors (the extracted core with its lumped coils, as the sparam bench) is the largest over the band named.

| corner | mode | S21 at 28 GHz (dB) | peak S21 (dB) at GHz | S21 at 39 GHz (dB) | S11 in band, highest (dB) | model less transistors, 24 to 32 GHz (dB) | same, 1 to 70 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | high gain | 21.23 | 21.23 at 28.5 | -30.41 | -13.99 | -0.40 | -12.63 |
| tt | low gain | 8.47 | 8.47 at 28.5 | -43.17 | -13.99 | +0.49 | -11.46 |
| slow_cold | high gain | 20.02 | 20.28 at 27.0 | -17.59 | -12.12 | -0.38 | -13.42 |
| slow_cold | low gain | 8.14 | 8.39 at 27.0 | -29.47 | -12.12 | +0.76 | -11.44 |
| slow_hot | high gain | 16.98 | 17.30 at 27.0 | -20.86 | -10.64 | -0.38 | -12.92 |
| slow_hot | low gain | 5.09 | 5.40 at 27.0 | -32.76 | -10.64 | +0.84 | -10.98 |
| fast_cold | high gain | 24.59 | 24.78 at 29.5 | -9.90 | -18.76 | -0.32 | -12.07 |
| fast_cold | low gain | 11.17 | 11.36 at 29.5 | -23.33 | -18.76 | -0.63 | -11.63 |
| fast_hot | high gain | 21.65 | 21.83 at 29.5 | -13.31 | -16.36 | -0.34 | -11.80 |
| fast_hot | low gain | 8.24 | 8.41 at 29.5 | -26.72 | -16.36 | -0.55 | -11.30 |
