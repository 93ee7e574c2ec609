Written by runs/coupling.py (make run-coupling) from simulations of the schematic and of the extracted whole track-and-hold.

| netlist | wiring | function error (mV) |
|---|---|---|
| schematic | no wiring | 1.804 |
| schematic | 10 fF from x to hold | 7.165 |

| netlist | layout | x to hold (fF) | function error (mV) |
|---|---|---|---|
| extracted whole, tt | without the shield, no wire on metal 5 | 0.000 | 1.732 |
| extracted whole, tt | without the shield, hold over Cs and down the x channel | 24.108 | 19.274 |
| extracted whole, tt | with the shield, no wire on metal 5 | 0.000 | 1.725 |
| extracted whole, tt | with the shield, hold 1.6 um above the plate and right of it | 0.230 | 1.529 |
| extracted whole, tt | with the shield, hold 1.6 um below the plate and left of the strap | 0.120 | 1.625 |

Every figure is at tt. The hold wire is 3.2 um of metal 5, joined to the hold column of the first channel by a via stack, and is drawn by a patched copy of the top-level layout script (runs/coupling.py, HOLD_WIRE). The error is the worst of the five levels of the function bench; x to hold is Magic's C-only extraction of each layout.

| netlist | out to x (fF) | 0.40 V | 0.65 V | 0.90 V | 1.15 V | 1.40 V | slope (mV/V) |
|---|---|---|---|---|---|---|---|
| extracted whole, tt, as drawn | 0.913 | 1.725 | 1.617 | 1.499 | 1.385 | 1.271 | -0.456 |
| extracted whole, tt, out to x removed | 0.000 | 1.509 | 1.510 | 1.500 | 1.494 | 1.494 | -0.018 |

The reset switch joins out and x. At the end of track it holds out at x, so a capacitance from out to x carries no charge. In hold it sits beside Cs in the feedback path and scales the held output by Cs / (Cs + C), which gives a slope of about -0.48 mV/V for each fF on the 2.1 pF Cs. The level columns are the held output minus the input (mV) at edges 3, 5, 7, 9 and 11 of the function bench, and the slope is their least-squares fit against the input. The second row is the same extraction with the capacitors between out and x deleted, passed to signoff as the cell's own extracted netlist. Most of what is left as drawn lies between the stripes of the switch's two fingers, which the kit's generator draws, with x on the middle one.
