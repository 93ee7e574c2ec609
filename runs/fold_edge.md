| corner | fold_a_min_v | fold_b_min_v | branch_a_min_ua | branch_b_min_ua | pfet_min_up_hold_ua | pfet_min_down_hold_ua | nfet_min_up_hold_ua | nfet_min_down_hold_ua | pfet_min_ua | nfet_min_ua | pfet_max_ua | nfet_max_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.259 | 1.238 | 4.836 | 2.866 | 105.804 | 33.393 | 91.123 | 48.740 | 12.049 | 18.323 | 941.218 | 507.832 |
| ss_cold | 1.268 | 1.279 | 0.797 | 0.963 | 92.594 | 28.526 | 73.113 | 37.867 | 4.540 | 8.652 | 1064.778 | 685.095 |
