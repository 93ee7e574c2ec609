* held value against input at the normal phases, read 240 ns after the hold edge
* the signal source, nine levels each after a 0.9 V sample and after itself, is written by model/fit.py
vsup vdd 0 {vdd}
.include benches/fixture/clocks.spice

* at the default tolerance the held values carry tens of microvolts of solver error, which
* the spectrum and the model's fits would read as distortion
.option reltol=1e-4

.control
tran 0.5n 15.75u 0 1n
wrdata static.dat v(out) v(sig)
.endc
