Written by runs/coupling.py (make run-coupling) from simulations of the schematic and of the extracted whole track-and-hold.

| netlist | wiring | function error (mV) |
|---|---|---|
| schematic | no wiring | 1.683 |
| schematic | 10 fF from x to hold | 7.261 |

| netlist | layout | x to hold (fF) | function error (mV) |
|---|---|---|---|
| extracted whole, tt | without the shield, no wire on metal 5 | 0.000 | 2.084 |
| extracted whole, tt | without the shield, hold over Cs and down the x channel | 24.075 | 22.574 |
| extracted whole, tt | with the shield, no wire on metal 5 | 0.000 | 2.022 |
| extracted whole, tt | with the shield, hold 1.6 um above the plate and right of it | 0.230 | 2.247 |
| extracted whole, tt | with the shield, hold 1.6 um below the plate and left of the strap | 0.069 | 2.028 |

Every figure is at tt. The hold wire is 3.2 um of metal 5, joined to the hold column of the first channel by a via stack, and is drawn by a patched copy of the top-level layout script (runs/coupling.py, HOLD_WIRE). The error is the worst of the five levels of the function bench; x to hold is Magic's C-only extraction of each layout.
