Written by runs/review.py (make run-stress) from simulations of the schematic.

| cell | run | stress_max_v | limit (vdd) |
|---|---|---|---|
| bootstrap_switch | ff, 1.9 V, -40 C | 1.936 | 1.9 |
| bootstrap_switch | ff, 1.9 V, 105 C | 1.935 | 1.9 |
| sampling_network, reset switch | ff, 1.9 V, -40 C | 2.240 | 1.9 |
| sampling_network, reset switch | ff, 1.9 V, 105 C | 2.237 | 1.9 |
