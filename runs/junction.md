Written by runs/junction.py (make run-junction) from simulations with every leaf extracted from its layout, and of the schematic for the attempts.

| bench | corner | thin oxide (V) | thick oxide (V) | junction (V) | junction after the ramp (V) |
|---|---|---|---|---|---|
| stress | tt | 1.7882 | 2.9785 | 0.2295 | - |
| stress | ss_hot | 1.6908 | 2.9132 | 0.2102 | - |
| stress | ff_cold | 1.8853 | 3.0371 | 0.2718 | - |
| stress | ss_cold | 1.6894 | 2.9097 | 0.2722 | - |
| stress_rails | tt | 1.9176 | 3.3684 | 0.2381 | - |
| stress_rails | ss_hot | 1.8404 | 3.2078 | 0.2190 | - |
| stress_rails | ff_cold | 2.1095 | 3.5223 | 0.2783 | - |
| stress_rails | ss_cold | 1.8274 | 3.2043 | 0.2723 | - |
| powerup | tt | 1.7881 | 2.4560 | 0.8337 | 0.2284 |
| powerup | ss_hot | 1.6907 | 2.3670 | 0.7043 | 0.2094 |
| powerup | ff_cold | 1.8850 | 2.5401 | 0.9142 | 0.2699 |
| powerup | ss_cold | 1.7867 | 3.1229 | 1.0155 | 0.2709 |

Every leaf extracted from its layout (signoff/rietrackhold.toml). The thin-oxide limit is 1.9 V, the thick-oxide limit 5 V and the junction limit 0.3 V. The powerup bench ramps vdd over 5 us with every phase low; its last column judges the same record from 4.9 us on.

| attempt, inputs at the rails | thin oxide (V) | junction (V) |
|---|---|---|
| reset switch closed at the rise of track_early | 2.2295 | 0.4424 |
| reset switch closed at the fall of hold, flip switch on hold | 2.2527 | 0.3338 |
| reset switch closed at the fall of hold, flip switch on the delayed hold (as drawn) | 2.2495 | 0.2914 |
| as drawn, with a thick pfet beside the reset switch on reset_b | 2.7757 | 0.2914 |

| attempt, supply ramp | thin oxide (V) | junction (V) |
|---|---|---|
| as drawn | 1.8844 | 0.9093 |
| no bleed devices on the boosted tops | 1.9167 | 0.9093 |
| thin lvt pfets from vdd to each boosted top, gate on the switch gate | 2.0172 | 0.5928 |

Attempts on the schematic (runs/runs.toml) at ff, 1.9 V, -40 C.
