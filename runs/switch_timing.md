Written by runs/switch_timing.py (make run-switch_timing) from simulations with every leaf extracted from its layout.

| event | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| reset switch closes after hold falls (ns) | 2.86 to 3.17 | 3.97 to 4.47 | 2.01 to 2.22 | 3.82 to 4.37 |
| flip switch opens after hold falls (ns) | 3.37 to 4.93 | 4.47 to 6.68 | 2.57 to 3.56 | 4.27 to 6.68 |
| input switch closes after track rises (ns) | 2.60 to 2.65 | 3.60 to 3.70 | 1.90 to 1.95 | 3.35 to 3.40 |
| reset switch opens after track_early falls (ns) | 2.27 to 2.27 | 2.84 to 2.84 | 1.69 to 1.72 | 3.14 to 3.14 |
| input switch opens after track_early falls (ns) | 4.75 to 6.28 | 5.25 to 7.43 | 4.46 to 5.37 | 5.20 to 7.58 |
| flip switch closes after hold rises (ns) | 4.21 to 4.41 | 5.72 to 6.02 | 3.05 to 3.20 | 5.54 to 5.84 |

A switch counts as closed while its gate is 0.5 V above the lower of its two terminals; delays from the phase crossing vdd/2, every period after the first.

| corner | out at the hold's fall (V) | flip switch opens after the reset switch closes (ns) |
|---|---|---|
| tt | 0.40 | 2.06 |
| tt | 1.40 | 0.20 |
| ss_hot | 0.40 | 2.71 |
| ss_hot | 1.40 | 0.00 |
| ff_cold | 0.40 | 1.55 |
| ff_cold | 1.40 | 0.35 |
| ss_cold | 0.40 | 2.86 |
| ss_cold | 1.40 | -0.10 |

| corner | step limit | stress_v (V) | stress_reset_v (V) | stress_thick_v (V) | junction_v (V) |
|---|---|---|---|---|---|
| ff_cold | 50 ps (as in the deck) | 1.8853 | 1.8763 | 3.0371 | 0.2718 |
| ff_cold | 20 ps | 1.8854 | 1.8763 | 3.0383 | 0.2737 |
| ss_cold | 50 ps (as in the deck) | 1.6894 | 1.6856 | 2.9097 | 0.2722 |
| ss_cold | 20 ps | 1.6894 | 1.6856 | 2.9096 | 0.2724 |

The stress bench of signoff/rietrackhold.toml, every leaf extracted, with the step limit of its transient at 50 ps and at 20 ps.
