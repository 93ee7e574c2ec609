Written by runs/track_step.py (make run-track_step) from simulations of the schematic.

| corner | loop_track margin (deg) | damping from margin | predicted overshoot (%) | measured overshoot (%) |
|---|---|---|---|---|
| ss_hot | 63.3 | 0.67 | 6.1 | 1.2 |

The prediction takes the loop as second order with the worst margin that loop_track logged.
