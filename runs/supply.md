Written by runs/supply.py (make run-supply) from simulations with every leaf extracted from its layout, and of the schematic for the attempts.

| corner | psrr_10k_db (dB) | psrr_100k_db (dB) | psrr_1meg_db (dB) | psrr_10meg_db (dB) | output stage quiet, 100 kHz / 1 MHz (dB) |
|---|---|---|---|---|---|
| tt | 35.18 | 41.19 | 24.51 | 5.87 | 47.70 / 49.12 |
| ss_hot | 38.94 | 40.48 | 22.60 | 4.72 | 48.38 / 49.23 |
| ff_cold | 31.39 | 40.85 | 25.99 | 7.07 | 46.00 / 48.25 |
| ss_cold | 34.55 | 41.77 | 24.97 | 6.08 | 49.60 / 52.16 |

Every leaf extracted from its layout (C only), worst of out at 0.4, 0.9 and 1.4 V. The last column is the same deck with the output stage's supply branch held quiet, out at 0.9 V.

| held tone at tt, 10 mV at 312.5 kHz on vdd | ripple in the held samples (uV) | SFDR (dB) |
|---|---|---|
| tone bench with ripple (ripple_tone) | 87.73 | 75.11 |
| from the rejection in hold, 34.19 dB at 312.5 kHz, times 2 sin(pi f 248 ns) | 94.15 | |

| attempt | psrr_10k_db (dB) | psrr_100k_db (dB) | psrr_1meg_db (dB) | psrr_10meg_db (dB) | output stage quiet, 100 kHz (dB) | noise (uV) | hold margin ss_hot / ff_cold (deg) | track margin ss_hot / ff_cold (deg) |
|---|---|---|---|---|---|---|---|---|
| as drawn | 39.08 | 41.02 | 23.17 | 4.98 | 48.88 | 137.1 | 67.2 / 68.9 | 60.7 / 64.2 |
| before the pcas low-pass | 24.50 | 24.44 | 20.51 | 4.42 | 26.42 | 138.6 | 67.1 / 68.8 | 60.4 / 64.0 |
| no C_NM (the coupling path, not a design option) | 40.38 | 38.25 | 22.29 | 5.06 | 41.74 | 129.2 | 71.3 / 72.3 | 61.9 / 65.4 |
| 1 pF from gp to vdd | 24.50 | 24.43 | 20.46 | 4.37 | 26.42 | 137.0 | 65.6 / 67.8 | 58.8 / 62.8 |
| pcas decoupled to vss | 24.50 | 24.41 | 20.26 | 4.79 | 26.49 | 138.6 | 67.1 / 68.8 | 60.4 / 64.0 |
| fold nodes referenced to vss (pc_top from a pfet source into poly to vss) | 32.71 | 31.33 | 21.49 | 4.48 | 31.57 | 152.3 | 66.8 / 69.0 | 60.2 / 63.2 |
| pcas low-passed through a replica-biased nfet pair, cascode wells on their sources (as drawn since) | 39.08 | 41.02 | 23.17 | 4.98 | 48.88 | 137.1 | 67.2 / 68.9 | 60.7 / 64.2 |
| inp gate isolated with a copy of Cs, so C_NM injects in common mode | 38.88 | 42.36 | 23.82 | 4.91 | 52.31 | 153.4 | 64.9 / 68.0 | 57.9 / 63.0 |

Attempts at ss_hot unless named, on the schematic without wiring. Every row after the first is made on the cells before the pcas low-pass, so the low-pass row repeats the cells as drawn.
