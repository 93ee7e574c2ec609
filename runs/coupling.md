| wiring | function error (mV) |
|---|---|
| leaves as drawn in the schematic | 1.353 |
| plus 10 fF from x to hold | 7.683 |
