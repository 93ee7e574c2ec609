Written by runs/review.py (make run-mismatch) from simulations of the schematic.

| corner | input (V) | samples | mean error (mV) | sigma (mV) | worst (mV) |
|---|---|---|---|---|---|
| ss_hot | 0.4 | 30 | 1.073 | 0.005 | 1.081 |
| ss_hot | 0.9 | 30 | 1.109 | 0.005 | 1.117 |
| ss_hot | 1.4 | 30 | 1.145 | 0.019 | 1.171 |
| ff_cold | 0.4 | 30 | 1.583 | 0.006 | 1.592 |
| ff_cold | 0.9 | 30 | 1.567 | 0.023 | 1.584 |
| ff_cold | 1.4 | 30 | 1.578 | 0.022 | 1.593 |

The error is the held output at the read instant minus the input at the sampling instant.
