Written by runs/review.py (make run-coupling) from simulations of the schematic.

| wiring | function error (mV) |
|---|---|
| leaves as drawn in the schematic | 1.346 |
| plus 10 fF from x to hold | 7.683 |
