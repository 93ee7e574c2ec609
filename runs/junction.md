Written by runs/junction.py (make run-junction) from simulations with every leaf extracted from its layout, and of the schematic for the attempts.

| bench | corner | thin oxide (V) | thick oxide (V) | junction (V) | junction after the ramp (V) |
|---|---|---|---|---|---|
| stress | tt | 1.7883 | 2.9790 | 0.2317 | - |
| stress | ss_hot | 1.6908 | 2.9142 | 0.2321 | - |
| stress | ff_cold | 1.8854 | 3.0383 | 0.2736 | - |
| stress | ss_cold | 1.6894 | 2.9096 | 0.2747 | - |
| stress_rails | tt | 1.9160 | 3.3691 | 0.2380 | - |
| stress_rails | ss_hot | 1.8382 | 3.2090 | 0.2343 | - |
| stress_rails | ff_cold | 2.0988 | 3.5234 | 0.2784 | - |
| stress_rails | ss_cold | 1.8288 | 3.2042 | 0.2748 | - |
| powerup | tt | 1.7881 | 2.4558 | 0.8927 | 0.2310 |
| powerup | ss_hot | 1.6907 | 2.7389 | 0.7043 | 0.2293 |
| powerup | ff_cold | 1.8850 | 2.5400 | 0.9142 | 0.2699 |
| powerup | ss_cold | 1.7879 | 3.1316 | 1.0155 | 0.6240 |

Every leaf extracted from its layout (signoff/rietrackhold.toml). The thin-oxide limit is 1.9 V, the thick-oxide limit 5 V and the junction limit 0.3 V. The powerup bench ramps vdd over 5 us with every phase low; its last column judges the same record from 4.9 us on.

| attempt, inputs at the rails | thin oxide (V) | junction (V) |
|---|---|---|
| reset switch closed at the rise of track_early | 2.2528 | 0.4452 |
| reset switch closed at the fall of hold, flip switch on hold | 2.2234 | 0.3230 |
| reset switch closed at the fall of hold, flip switch on the delayed hold (as drawn) | 2.2146 | 0.2942 |

| attempt, supply ramp | thin oxide (V) | junction (V) |
|---|---|---|
| as drawn | 1.8844 | 0.9093 |
| no bleed devices on the boosted tops | 1.9172 | 0.9093 |
| thin lvt pfets from vdd to each boosted top, gate on the switch gate | 2.0165 | 0.5927 |

Attempts on the schematic (runs/runs.toml) at ff, 1.9 V, -40 C.
