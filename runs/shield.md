Written by runs/shield.py (make run-shield) from simulations of the extracted whole track-and-hold.

| layout | x to vss (fF) | function error at tt (mV) | settling error at ss_hot (mV) | settling time up / down at ss_hot (ns) | SFDR at ss_cold (dB) |
|---|---|---|---|---|---|
| without the shield | 21.9 | 0.977 | 0.133 | 146.5 / 128.3 | 82.9 |
| with the shield | 105.4 | 0.922 | 0.132 | 152.4 / 132.7 | 83.4 |
| with the shield slotted over Cs | 97.0 | 0.927 | 0.128 | 151.8 / 132.3 | 83.0 |

Every figure is from the extracted whole track-and-hold. Each layout is drawn by a patched copy of the top-level layout script (NO_SHIELD in measure/review.py, SLOTTED in runs/shield.py). The limits are 5 mV, 0.5 mV at 180 ns and 62 dB.
