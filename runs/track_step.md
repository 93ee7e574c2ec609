| corner | loop_track margin (deg) | damping from margin | predicted overshoot (%) | measured overshoot (%) |
|---|---|---|---|---|
| ss_hot | 63.8 | 0.67 | 5.7 | 0.9 |

The prediction takes the loop as second order with the worst margin that loop_track logged.
