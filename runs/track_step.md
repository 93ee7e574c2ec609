| corner | loop_track margin (deg) | damping from margin | predicted overshoot (%) | measured overshoot (%) |
|---|---|---|---|---|
| ss_hot | 63.9 | 0.68 | 5.6 | 0.8 |

The prediction takes the loop as second order with the worst margin that loop_track logged.
