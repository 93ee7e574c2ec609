| C_NM each | corner | C at x, 1 MHz (fF) | C at x, 10 MHz (fF) | hold margin (deg) | settling error (mV) |
|---|---|---|---|---|---|
| 0 fF | ss_hot | 242 | 242 | 71.7 | 0.599 |
| 0 fF | ff_cold | 258 | 257 | 73.3 | 0.016 |
| 50 fF | ss_hot | 144 | 147 | 70.0 | 0.340 |
| 50 fF | ff_cold | 190 | 189 | 71.9 | 0.026 |
| 100 fF | ss_hot | 53 | 58 | 68.1 | 0.163 |
| 100 fF | ff_cold | 122 | 122 | 70.4 | 0.041 |
| 200 fF | ss_hot | -128 | -113 | 63.7 | 0.117 |
| 200 fF | ff_cold | -12 | -10 | 66.8 | 0.063 |
| 400 fF | ss_hot | -482 | -424 | 51.6 | 2.141 |
| 400 fF | ff_cold | -278 | -268 | 56.9 | 0.126 |
