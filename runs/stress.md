Written by runs/review.py (make run-stress) from simulations of the schematic (the attempts) and of the leaves extracted from their layouts (the switch as drawn).

| attempt | input, -40 C (V) | input, 105 C (V) | flip, -40 C (V) | flip, 105 C (V) | turn-off at ss_cold (ns) | input path at ss_hot (ohm) | SFDR at ss_hot (dB) |
|---|---|---|---|---|---|---|---|
| thin oxide, as drawn before | 1.9379 | 1.9343 | 1.9360 | 1.9473 | 2.27 | 145.8 | 91.3 |
| thin, phase input through 10 kohm and 50 fF | 1.9378 | 1.9337 | 1.9400 | 1.9516 | 2.76 | 145.8 | 90.8 |
| thin, two-stage input buffer with a slow edge | 1.9765 | 1.9749 | 1.9765 | 1.9749 | 3.84 | 145.8 | 91.1 |
| thin, boost ratio lowered (xcboost2 removed) | 1.9373 | 1.9331 | 1.9353 | 1.9469 | 2.27 | 146.1 | 90.0 |
| thick-oxide logic and drivers, capacitor charged to vdd | 1.9032 | 1.9030 | 1.9029 | 1.9028 | 3.10 | 146.6 | 82.5 |
| thick-oxide logic and drivers, xbleed (as drawn) | 1.8861 | 1.8873 | 1.8912 | 1.8871 | 3.09 | 146.9 | 82.5 |

Every leaf from its schematic. The stress figures are at ff, 1.9 V, -40 C and 105 C; the turn-off is the boosted gate below 0.3 V after the fall of track (bootstrap_stress); the input path is the largest of the three levels of loop_track.

| run | thin oxide, input (V) | thin oxide, flip (V) | thick oxide (V) | reset switch (V) |
|---|---|---|---|---|
| tt | 1.8842 | 1.8342 | 2.9482 | 2.0650 |
| ss_hot | 1.8889 | 1.8273 | 2.8898 | 1.9384 |
| ff_cold | 1.8879 | 1.8879 | 3.0008 | 2.1879 |
| ss_cold | 1.8861 | 1.8155 | 2.8815 | 1.9650 |
| ff_cold, 105 C | 1.8897 | 1.8897 | 3.0025 | 2.1638 |

| corner | track phase margin (deg) | input path (ohm) |
|---|---|---|
| tt | 62.6 | 121.0 to 122.4 |
| ss_hot | 62.1 | 142.5 to 144.8 |
| ff_cold | 64.0 | 100.8 to 101.5 |
| ss_cold | 62.6 | 133.9 to 135.8 |

| row | corner | figure |
|---|---|---|
| SFDR (dB) | tt | 85.5 |
| SFDR (dB) | ss_hot | 80.3 |
| SFDR (dB) | ss_cold | 82.1 |
| function error (mV) | tt | 0.976 |
| function error (mV) | ff_cold | 1.411 |
| settling error (mV) | ss_hot | 0.098 |
| power (mW) | tt | 0.668 |
| model minus transistor SFDR (dB) | tt | 0.04 |

Every leaf extracted from its layout (signoff/rietrackhold.toml). The stress bench holds outputs of 1.4 V and then 0.4 V and judges the tracks that follow. The thin-oxide limit is 1.9 V; thick-oxide devices are rated 5 V.

| sampling network, reset switch | stress_max_v | limit (vdd) |
|---|---|---|
| ff, 1.9 V, -40 C | 2.259 | 1.9 |
| ff, 1.9 V, 105 C | 2.245 | 1.9 |
