Written by runs/pz.py (make run-pz) from ngspice .pz on the schematic and on the leaves extracted from their layouts.

| circuit at tt | poles | right-half-plane poles | complex poles | poles from 1 to 100 MHz |
|---|---|---|---|---|
| op-amp and equivalent hold network, schematic | 182 | 107 | 0 | 9 |
| op-amp and equivalent hold network, extracted | 917 | 435 | 0 | 88 |
| whole hold configuration, extracted | 1730 | 1635 | 0 | 0 |

The hold loop's ac response at tt shows a phase margin near 68 deg, so it has no pole in the right half plane; its two dominant closed-loop poles form a complex pair near 20 MHz (model bench).
