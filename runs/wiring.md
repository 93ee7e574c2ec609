Written by runs/wiring.py (make run-wiring) from Magic's extraction of the drawn track-and-hold.

| net | to | extracted (fF) | budget (fF) | verdict |
|---|---|---|---|---|
| x | track | 0.000 | 3 | met |
| x | track_early | 0.054 | 3 | met |
| x | hold | 0.000 | 3 | met |
| x | all wiring | 232.9 | 60 | MISSED |
| fold_a | all wiring | 37.6 | 20 | MISSED |
| fold_b | all wiring | 38.5 | 20 | MISSED |
| xout_gp | all wiring | 311.0 | 20 | MISSED |
| xout_gn | all wiring | 304.2 | 20 | MISSED |
| xin_d1 | all wiring | 35.4 | 20 | MISSED |
| xin_d2 | all wiring | 35.7 | 20 | MISSED |

The largest parts of the wiring on x:

| other end | extracted (fF) |
|---|---|
| vss | 104.63 |
| bottom | 94.41 |
| vcm | 10.16 |
| xin_tail | 7.22 |
| xin_d2 | 6.40 |
| xin_d1 | 6.32 |
| out | 2.73 |
| xsample_reset_bottom | 0.47 |

From Magic's C-only extraction of the drawn whole track-and-hold (signoff extract), flat net names.
