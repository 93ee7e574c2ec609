Written by runs/supply.py (make run-supply) from simulations with every leaf extracted from its layout, and of the schematic for the attempts.

| corner | psrr_10k_db (dB) | psrr_100k_db (dB) | psrr_1meg_db (dB) | psrr_10meg_db (dB) | output stage quiet, 100 kHz / 1 MHz (dB) |
|---|---|---|---|---|---|
| tt | 23.90 | 23.86 | 21.01 | 5.34 | 25.74 / 25.85 |
| ss_hot | 24.09 | 24.03 | 20.04 | 4.25 | 26.02 / 26.09 |
| ff_cold | 23.66 | 23.64 | 21.54 | 6.47 | 25.42 / 25.55 |
| ss_cold | 24.31 | 24.28 | 21.45 | 5.50 | 26.13 / 26.02 |

Every leaf extracted from its layout (C only), worst of out at 0.4, 0.9 and 1.4 V. The last column is the same deck with the output stage's supply branch held quiet, out at 0.9 V.

| held tone at tt, 10 mV at 312.5 kHz on vdd | ripple in the held samples (uV) | SFDR (dB) |
|---|---|---|
| tone bench with ripple (ripple_tone) | 298.94 | 64.46 |
| from the rejection in hold, 23.53 dB at 312.5 kHz, times 2 sin(pi f 248 ns) | 321.07 | |

| attempt | psrr_10k_db (dB) | psrr_100k_db (dB) | psrr_1meg_db (dB) | psrr_10meg_db (dB) | output stage quiet, 100 kHz (dB) | noise (uV) | hold margin ss_hot / ff_cold (deg) | track margin ss_hot / ff_cold (deg) |
|---|---|---|---|---|---|---|---|---|
| as drawn | 24.50 | 24.44 | 20.51 | 4.44 | 26.42 | 138.5 | 67.2 / 68.9 | 61.9 / 63.9 |
| no C_NM (the coupling path, not a design option) | 40.38 | 38.25 | 22.29 | 5.07 | 41.74 | 129.6 | 71.4 / 72.4 | 63.5 / 65.4 |
| 1 pF from gp to vdd | 24.50 | 24.43 | 20.46 | 4.38 | 26.42 | 136.8 | 65.7 / 67.8 | 60.3 / 62.7 |
| pcas decoupled to vss | 24.50 | 24.41 | 20.26 | 4.80 | 26.49 | 138.5 | 67.2 / 68.9 | 61.9 / 63.9 |

Attempts at ss_hot unless named, on the schematic without wiring.
