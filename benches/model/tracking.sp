* the whole track-and-hold on a 968.75 kHz 1 Vpp tone, for the charge on cs at each sampling instant
vsup vdd 0 {vdd}
vsig sig 0 sin(0.9 0.5 968.75k)
.include benches/fixture/clocks.spice

* at the default tolerance the held values carry tens of microvolts of solver error, which
* the spectrum and the model's fits would read as distortion
.option reltol=1e-4

.control
tran 0.5n 8.5u 0 1n
wrdata tracking.dat v(sig) v(xdut.bottom) v(xdut.x)
.endc
