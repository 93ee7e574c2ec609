tone: 468.75 kHz, 1 Vpp, 66 samples at 2 MS/s
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

* 15 cycles in 64 samples
vsig sig 0 sin(0.9 0.5 468.75k)

* at the default tolerance the held values carry tens of microvolts of solver error, which
* the spectrum and the model's fits would read as distortion
.option reltol=1e-4

.control
tran 0.5n 33.3u 0 1n
wrdata tone.dat v(out)
.endc
.end
