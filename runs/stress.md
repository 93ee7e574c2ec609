Written by runs/stress.py (make run-stress) from simulations of the schematic (the attempts) and of the leaves extracted from their layouts (the switch as drawn).

| attempt | input, -40 C (V) | input, 105 C (V) | flip, -40 C (V) | flip, 105 C (V) | turn-off at ss_cold (ns) | input path at ss_hot (ohm) | SFDR at ss_hot (dB) |
|---|---|---|---|---|---|---|---|
| thin oxide, as drawn before | 1.9345 | 1.9344 | 1.9389 | 1.9426 | 2.27 | 145.8 | 81.9 |
| thin, phase input through 10 kohm and 50 fF | 1.9355 | 1.9338 | 1.9351 | 1.9391 | 2.76 | 145.8 | 81.9 |
| thin, two-stage input buffer with a slow edge | 1.9765 | 1.9749 | 1.9765 | 1.9749 | 3.84 | 145.8 | 82.0 |
| thin, boost ratio lowered (xcboost2 removed) | 1.9340 | 1.9333 | 1.9388 | 1.9424 | 2.27 | 146.0 | 82.0 |
| thick-oxide logic and drivers, capacitor charged to vdd | 1.9029 | 1.9028 | 1.9029 | 1.9028 | 3.10 | 146.6 | 82.2 |
| thick-oxide logic and drivers, xbleed (as drawn) | 1.8858 | 1.8871 | 1.8858 | 1.8871 | 3.09 | 146.9 | 82.2 |

Every leaf from its schematic. The stress figures are at ff, 1.9 V, -40 C and 105 C; the turn-off is the boosted gate below 0.3 V after the fall of track (bootstrap_stress); the input path is the largest of the three levels of loop_track.

| run | thin oxide, input (V) | thin oxide, flip (V) | thick oxide (V) | reset switch (V) |
|---|---|---|---|---|
| tt | 1.8855 | 1.8096 | 2.9470 | 1.7715 |
| ss_hot | 1.8900 | 1.8271 | 2.8889 | 1.6787 |
| ff_cold | 1.8879 | 1.8879 | 2.9993 | 1.8611 |
| ss_cold | 1.8873 | 1.8155 | 2.8809 | 1.6722 |
| ff_cold, 105 C | 1.8897 | 1.8897 | 3.0011 | 1.8701 |

| corner | track phase margin (deg) | input path (ohm) |
|---|---|---|
| tt | 62.9 | 121.1 to 122.4 |
| ss_hot | 61.3 | 142.5 to 144.8 |
| ff_cold | 64.6 | 100.8 to 101.5 |
| ss_cold | 60.2 | 133.9 to 135.8 |

| row | corner | figure |
|---|---|---|
| SFDR (dB) | tt | 86.2 |
| SFDR (dB) | ss_hot | 84.9 |
| SFDR (dB) | ss_cold | 84.1 |
| function error (mV) | tt | 2.045 |
| function error (mV) | ff_cold | 2.715 |
| settling error (mV) | ss_hot | 0.089 |
| power (mW) | tt | 0.707 |
| model minus transistor SFDR (dB) | tt | 1.96 |

Every leaf extracted from its layout (signoff/rietrackhold.toml). The stress bench holds outputs of 1.4 V and then 0.4 V and judges the tracks that follow. The thin-oxide limit is 1.9 V; thick-oxide devices are rated 5 V.
