| wiring | function error (mV) |
|---|---|
| leaves as drawn in the schematic | 1.335 |
| plus 10 fF from x to hold | 7.695 |
