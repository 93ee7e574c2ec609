Written by runs/r3.py (make run-r3) from simulations with every leaf extracted from its layout, and the model fitted to them.

| corner | source | HD2 at 468.75 kHz, 1 Vpp (dBc) | HD2 at 968.75 kHz, 0.9 Vpp (dBc) | rise (dB) |
|---|---|---|---|---|
| tt | transistor | -86.4 | -88.7 | -2.3 |
| tt | model | -87.7 | -97.1 | -9.4 |
| ss_hot | transistor | -84.0 | -85.8 | -1.8 |
| ss_hot | model | -99.6 | -90.0 | +9.6 |

| corner | model minus transistor HD2 at 968.75 kHz, magnitude (dB) |
|---|---|
| tt | 8.41 |
| ss_hot | 4.23 |
