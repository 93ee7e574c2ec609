| run | corner | kT/C (uV) | op-amp in hold (uV) | op-amp in track (uV) | estimate (uV) |
|---|---|---|---|---|---|
| design, cm 5 pF each | tt | 51.1 | 95.2 | 79.5 | 134.1 |
| design, cm 5 pF each | ss_hot | 48.3 | 104.9 | 87.5 | 144.9 |
| cm 1 pF each | ss_hot | 48.3 | 233.1 | 242.0 | 339.5 |
| cm 1.5 pF each | ss_hot | 48.3 | 176.5 | 167.0 | 247.7 |
| cm 5 pF each | ss_hot | 48.3 | 104.9 | 87.5 | 144.9 |

Hold noise power ratio, 2 pF against 3 pF of Miller capacitance: 1.74 (1/Cm gives 1.50).
