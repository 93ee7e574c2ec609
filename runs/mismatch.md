Written by runs/mismatch.py (make run-mismatch) from simulations with every leaf extracted from its layout.

| corner | input (V) | samples | mean error (mV) | sigma (mV) | worst (mV) |
|---|---|---|---|---|---|
| ss_hot | 0.4 | 30 | -0.056 | 0.013 | -0.101 |
| ss_hot | 0.9 | 30 | -0.343 | 0.013 | -0.385 |
| ss_hot | 1.4 | 30 | -0.503 | 0.027 | -0.559 |
| ff_cold | 0.4 | 30 | -0.770 | 0.027 | -0.847 |
| ff_cold | 0.9 | 30 | -1.199 | 0.029 | -1.278 |
| ff_cold | 1.4 | 30 | -1.395 | 0.022 | -1.473 |

The error is the held output at the read instant minus the input at the sampling instant.
