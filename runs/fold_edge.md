Written by runs/fold_edge.py (make run-fold_edge) from simulations of the schematic.

| corner | fold_a_min_v | fold_b_min_v | branch_a_min_ua | branch_b_min_ua | pfet_min_up_hold_ua | pfet_min_down_hold_ua | nfet_min_up_hold_ua | nfet_min_down_hold_ua | pfet_min_ua | nfet_min_ua | pfet_max_ua | nfet_max_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.260 | 1.237 | 4.857 | 2.872 | 106.650 | 32.579 | 93.493 | 51.250 | 12.455 | 20.559 | 945.234 | 491.906 |
| ss_cold | 1.269 | 1.278 | 0.815 | 0.964 | 96.418 | 27.313 | 76.075 | 40.225 | 5.291 | 12.836 | 1077.630 | 658.259 |
