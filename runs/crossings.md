Written by runs/review.py (make run-crossings) from simulations of the schematic.

| corner | function.error_mv | loop_hold.pm_deg | loop_track.pm_deg | step.settle_error_mv | switch_ron.ron_max_ohm | injection.inject_mv_max |
|---|---|---|---|---|---|---|
| ss_cold | 1.076 | 67.155 | 63.913 | 0.082 | 137.004 | 1.009 |
| ff_hot_low | 1.561 | 69.247 | 64.273 | 0.043 | 113.595 | 1.411 |
| ff_slow_passives | 1.260 | 68.430 | 65.570 | 0.101 | 138.282 | 1.145 |
| ss_fast_passives | 1.460 | 67.780 | 62.816 | 0.039 | 109.551 | 1.371 |
