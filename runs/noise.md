Written by runs/noise.py (make run-noise) from simulations of the schematic.

| run | corner | kT/C (uV) | op-amp in hold (uV) | op-amp in track (uV) | estimate (uV) |
|---|---|---|---|---|---|
| design, cm 5 pF each | tt | 51.1 | 95.1 | 80.0 | 134.4 |
| design, cm 5 pF each | ss_hot | 48.3 | 104.3 | 87.7 | 144.6 |
| cm 1 pF each | ss_hot | 48.3 | 238.9 | 250.4 | 349.5 |
| cm 1.5 pF each | ss_hot | 48.3 | 178.5 | 169.6 | 250.9 |
| cm 5 pF each | ss_hot | 48.3 | 104.3 | 87.7 | 144.6 |

Hold noise power ratio, 2 pF against 3 pF of Miller capacitance: 1.79 (1/Cm gives 1.50).
