Written by runs/review.py (make run-stress) from simulations of the schematic.

| run | stress_max_v | limit (vdd) |
|---|---|---|
| ff, 1.9 V, -40 C | 1.938 | 1.9 |
| ff, 1.9 V, 105 C | 1.939 | 1.9 |
