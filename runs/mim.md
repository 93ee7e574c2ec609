Written by runs/mim.py (make run-mim) from Magic's extraction of lone MIM units and of the drawn leaves, and simulations with every leaf extracted from its layout.

Each lone unit comes from the kit's generator, and `signoff extract` extracts it as it extracts a leaf. The extra capacitance is what the extracted netlist carries between the two plates beside the cap_mim_m3_1 device itself.

| unit (um) | model at tt (fF) | extra between the plates (fF) | extra / model | metal 4 over the capm plate (um2) | rule times that area (fF) | rest (fF) |
|---|---|---|---|---|---|---|
| 2 x 2 | 9.3 | 0.51 | 5.45 % | 2.59 | 0.22 | 0.29 |
| 2.5 x 2.5 | 14.1 | 0.75 | 5.33 % | 4.45 | 0.37 | 0.38 |
| 2.84 x 2.84 | 18.0 | 0.94 | 5.25 % | 6.00 | 0.50 | 0.44 |
| 4.26 x 4.26 | 39.1 | 1.95 | 5.00 % | 14.98 | 1.26 | 0.70 |
| 7 x 7 | 102.6 | 4.86 | 4.74 % | 43.69 | 3.67 | 1.19 |
| 11 x 11 | 249.2 | 11.37 | 4.56 % | 112.57 | 9.46 | 1.91 |
| 15 x 15 | 459.9 | 20.56 | 4.47 % | 213.45 | 17.94 | 2.63 |
| 15.73 x 15.73 | 505.2 | 22.53 | 4.46 % | 235.32 | 19.77 | 2.76 |
| 15.8 x 15.8 | 509.7 | 22.72 | 4.46 % | 237.47 | 19.95 | 2.77 |
| 22.3 x 22.3 | 1009.3 | 44.28 | 4.39 % | 480.05 | 40.34 | 3.94 |
| 22.35 x 22.35 | 1013.8 | 44.47 | 4.39 % | 482.24 | 40.52 | 3.95 |
| 22.4 x 22.4 | 1018.3 | 44.66 | 4.39 % | 484.44 | 40.71 | 3.96 |
| 25 x 25 | 1266.5 | 55.32 | 4.37 % | 605.65 | 50.89 | 4.42 |
| 30 x 30 | 1819.8 | 78.99 | 4.34 % | 876.75 | 73.67 | 5.32 |

The kit's Magic rules (nominal style) give metal 4 over metal 3 84.03 aF/um2. The capm layer lies on its own plane (cap1, order 12), not between metal 3 (order 6) and metal 4 (order 7), so Magic never takes it as a shield. With the capm plate and its contacts removed from the 30 um unit, Magic alone extracts 78.99 fF between the two metal plates, against 78.99 fF with the capm plate in place. In the device the capm plate sits between metal 3 and metal 4 and is tied to metal 4, so the field from metal 4 ends on it, and the capacitance from the capm plate to metal 3 is the MIM model itself (2.00 fF/um2 and 0.19 fF/um at tt). The extra is therefore counted twice. The rest beyond the area term is the fringe from the edge of the metal 4 plate onto the metal 3 plate around it (defaultsideoverlap), which the model's perimeter term already holds as well.

The lines of the kit's Magic rules (sky130A.tech, the first of each in its extract section) that decide it:

```
cap1 mimcap,mim,capm
planeorder metal3 	6
planeorder metal4 	7
planeorder cap1       12
defaultoverlap     allm4 metal4 allm3 metal3 84.03
defaultsideoverlap allm4 metal4 allm3 metal3 70.52
device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap  *m3 w=w l=l
```

| whole track-and-hold, net | wiring as extracted (fF) | with the extra removed (fF) | budget (fF) |
|---|---|---|---|
| x | 149.1 | 54.1 | 60 |
| xout_gp | 311.0 | 89.7 | 20 |
| xout_gn | 304.2 | 82.9 | 20 |
| xin_d1 | 32.4 | 27.6 | 20 |
| xin_d2 | 32.9 | 28.0 | 20 |

Largest removals in the leaves: output_stage gn-out 221.3 fF, output_stage gp-out 221.3 fF, bias_network pcas-vdd 177.9 fF, bias_network ncas-vss 177.9 fF, sampling_network vcm-vss 177.1 fF, bootstrap_switch boost_bottom-boost_top 99.6 fF.

| bench | figure | limit | corner | Magic's netlists | extra removed | change |
|---|---|---|---|---|---|---|
| noise | noise_uv (uV) | at most 150 | tt | 124.942 | 127.462 | +2.520 |
| noise | noise_uv (uV) | at most 150 | ss_hot | 133.585 | 135.896 | +2.311 |
| noise | noise_uv (uV) | at most 150 | ff_cold | 116.606 | 119.369 | +2.763 |
| noise | noise_uv (uV) | at most 150 | ss_cold | 108.351 | 110.260 | +1.909 |
| loop_hold | pm_deg (deg) | at least 55 | tt | 68.136 | 67.785 | -0.351 |
| loop_hold | pm_deg (deg) | at least 55 | ss_hot | 68.155 | 67.847 | -0.308 |
| loop_hold | pm_deg (deg) | at least 55 | ff_cold | 69.315 | 68.986 | -0.329 |
| loop_hold | pm_deg (deg) | at least 55 | ss_cold | 67.467 | 67.186 | -0.281 |
| loop_track | pm_deg (deg) | at least 45 | tt | 62.639 | 62.068 | -0.571 |
| loop_track | pm_deg (deg) | at least 45 | ss_hot | 62.150 | 61.697 | -0.453 |
| loop_track | pm_deg (deg) | at least 45 | ff_cold | 64.063 | 63.393 | -0.670 |
| loop_track | pm_deg (deg) | at least 45 | ss_cold | 62.668 | 62.121 | -0.547 |
| step | settle_error_mv (mV) | at most 0.5 | tt | 0.075 | 0.070 | -0.005 |
| step | settle_error_mv (mV) | at most 0.5 | ss_hot | 0.115 | 0.118 | +0.003 |
| step | settle_error_mv (mV) | at most 0.5 | ff_cold | 0.084 | 0.079 | -0.004 |
| step | settle_error_mv (mV) | at most 0.5 | ss_cold | 0.136 | 0.138 | +0.002 |

| term | corner | Magic's netlists | extra removed |
|---|---|---|---|
| kT/C (uV) | tt | 49.72 | 50.82 |
| kT/C (uV) | ss_hot | 46.93 | 47.84 |
| kT/C (uV) | ff_cold | 52.86 | 54.18 |
| kT/C (uV) | ss_cold | 46.93 | 47.84 |
| op-amp in hold (uV) | tt | 87.88 | 89.56 |
| op-amp in hold (uV) | ss_hot | 95.56 | 97.10 |
| op-amp in hold (uV) | ff_cold | 80.12 | 81.96 |
| op-amp in hold (uV) | ss_cold | 75.70 | 76.95 |
| op-amp in track (uV) | tt | 73.59 | 75.12 |
| op-amp in track (uV) | ss_hot | 80.69 | 82.16 |
| op-amp in track (uV) | ff_cold | 66.21 | 67.79 |
| op-amp in track (uV) | ss_cold | 61.71 | 62.82 |
| settling up (ns) | tt | 123.80 | 117.70 |
| settling up (ns) | ss_hot | 147.50 | 140.70 |
| settling up (ns) | ff_cold | 109.60 | 103.80 |
| settling up (ns) | ss_cold | 126.20 | 120.70 |
| settling down (ns) | tt | 112.00 | 121.70 |
| settling down (ns) | ss_hot | 128.90 | 140.20 |
| settling down (ns) | ff_cold | 103.50 | 97.70 |
| settling down (ns) | ss_cold | 132.20 | 130.80 |
| slew up (V/us) | tt | 5.97 | 6.22 |
| slew up (V/us) | ss_hot | 5.35 | 5.55 |
| slew up (V/us) | ff_cold | 6.56 | 6.88 |
| slew up (V/us) | ss_cold | 5.43 | 5.64 |

Every leaf is simulated from its extracted layout (C only). "Magic's netlists" is runs/extracted.toml as `signoff extract` writes them; "extra removed" is the same netlists with each MIM unit's lone-unit extra taken off the capacitance between its plates, passed to signoff as the cells' own extraction, except bias_network (36 % of its wiring left), which is included as a netlist because signoff takes its own extraction only with at least half of Magic's wiring.
