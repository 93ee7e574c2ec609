Written by runs/cnm.py (make run-cnm) from simulations of the schematic.

| C_NM each | corner | C at x, 1 MHz (fF) | C at x, 10 MHz (fF) | hold margin (deg) | settling error (mV) |
|---|---|---|---|---|---|
| 0 fF | ss_hot | 243 | 242 | 71.1 | 0.500 |
| 0 fF | ff_cold | 259 | 258 | 72.5 | 0.012 |
| 50 fF | ss_hot | 146 | 147 | 69.4 | 0.274 |
| 50 fF | ff_cold | 193 | 190 | 71.1 | 0.027 |
| 100 fF | ss_hot | 55 | 59 | 67.5 | 0.152 |
| 100 fF | ff_cold | 127 | 123 | 69.5 | 0.034 |
| 200 fF | ss_hot | -124 | -112 | 63.0 | 0.049 |
| 200 fF | ff_cold | -5 | -9 | 65.8 | 0.064 |
| 400 fF | ss_hot | -476 | -424 | 50.8 | 2.462 |
| 400 fF | ff_cold | -267 | -268 | 55.7 | 0.111 |
