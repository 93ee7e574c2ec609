| corner | function.error_mv | loop_hold.pm_deg | loop_track.pm_deg | step.settle_error_mv | switch_ron.ron_max_ohm | injection.inject_mv_max |
|---|---|---|---|---|---|---|
| ss_cold | 1.081 | 67.983 | 64.651 | 0.084 | 137.004 | 1.009 |
| ff_hot_low | 1.985 | -1000.000 | 65.643 | 0.045 | 113.595 | 1.411 |
| ff_slow_passives | 1.282 | 69.291 | 66.575 | 0.158 | 138.282 | 1.145 |
| ss_fast_passives | 1.462 | 68.662 | 63.742 | 0.039 | 109.551 | 1.371 |
