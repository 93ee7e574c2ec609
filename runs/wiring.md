Written by runs/review.py (make run-wiring) from Magic's extraction of the drawn track-and-hold.

| net | to | extracted (fF) | budget (fF) | verdict |
|---|---|---|---|---|
| x | track | 0.000 | 3 | met |
| x | track_early | 0.055 | 3 | met |
| x | hold | 0.000 | 3 | met |
| x | all wiring | 232.7 | 60 | MISSED |
| fold_a | all wiring | 37.6 | 20 | MISSED |
| fold_b | all wiring | 38.5 | 20 | MISSED |
| xout_gp | all wiring | 311.0 | 20 | MISSED |
| xout_gn | all wiring | 304.2 | 20 | MISSED |
| xin_d1 | all wiring | 35.4 | 20 | MISSED |
| xin_d2 | all wiring | 35.7 | 20 | MISSED |

The largest parts of the wiring on x:

| other end | extracted (fF) |
|---|---|
| vss | 105.44 |
| bottom | 94.64 |
| vcm | 10.07 |
| xin_tail | 7.22 |
| xin_d2 | 6.40 |
| xin_d1 | 6.32 |
| out | 1.57 |
| xsample_reset_gate | 0.45 |

From Magic's C-only extraction of the drawn whole track-and-hold (signoff extract), flat net names.
