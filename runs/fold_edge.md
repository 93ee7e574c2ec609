| corner | fold_a_min_v | fold_b_min_v | fold_a_max_v | fold_b_max_v | branch_a_min_ua | branch_b_min_ua | pfet_min_ua | nfet_min_ua | pfet_max_ua | nfet_max_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.237 | 1.225 | 1.403 | 1.451 | 5.564 | 3.938 | 6.538 | 14.600 | 936.923 | 682.527 |
| ss_cold | 1.251 | 1.258 | 1.436 | 1.434 | 0.959 | 1.094 | 1.919 | 5.984 | 1181.085 | 950.477 |
