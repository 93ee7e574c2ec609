Written by runs/crossings.py (make run-crossings) from simulations with every leaf extracted from its layout.

| corner | function.error_mv | loop_hold.pm_deg | loop_track.pm_deg | step.settle_error_mv | switch_ron.ron_max_ohm | injection.inject_mv_max |
|---|---|---|---|---|---|---|
| ss_cold | 0.785 | 67.467 | 62.668 | 0.136 | 137.304 | -0.433 |
| ff_hot_low | 0.754 | 69.133 | 62.428 | 0.077 | 114.150 | -0.642 |
| ff_slow_passives | 1.219 | 68.252 | 64.266 | 0.103 | 138.369 | -0.885 |
| ss_fast_passives | 0.627 | 68.225 | 61.163 | 0.053 | 109.804 | -0.550 |
