Written by runs/tradeoff.py (make run-tradeoff) from simulations of the schematic.

| variant | slew up/down (V/us) | settling time up/down (ns) | error at 180 ns (mV) | noise (uV) | hold / track margin (deg) |
|---|---|---|---|---|---|
| as drawn | 5.63 / 5.94 | 134 / 138 | 0.048 | 138.5 | 67.2 / 61.9 |
| tail 80 uA, folding sources 90 uA | 6.34 / 6.79 | 120 / 131 | 0.048 | 144.3 | 63.1 / 57.5 |
| tail 80 uA, folding 90 uA, mirror 14/1 | 6.35 / 6.73 | 118 / 130 | 0.045 | 143.7 | 65.7 / 60.2 |
| tail 80 uA, folding 90 uA, miller 6 pF each | 5.32 / 5.68 | 136 / 153 | 0.044 | 135.8 | 65.6 / 60.8 |
| first stage doubled, drain resistors halved | 7.16 / 9.34 | - / - | 2.328 | 176.1 | 46.0 / 30.1 |
| miller 5.5 pF each | 5.13 / 5.40 | 153 / 135 | 0.086 | 134.2 | 68.4 / 63.5 |

All at ss_hot, on the schematic without wiring. A dash is a step that was still outside 0.5 mV at the read instant.
