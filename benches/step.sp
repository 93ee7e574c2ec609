step: input steps 0.4 V to 1.4 V and back, with a 2 us hold of each level
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice

* vin is 1.4 V at the sampling instants of edges 4 to 13 and 0.4 V at the others
vsig sig 0 pwl(0 0.4 1.6u 0.4 1.601u 1.4 6.6u 1.4 6.601u 0.4)

* the normal phases, with hold stretched to 2.245 us at edges 8 and 18
vhold_train hold_train 0 pulse(0 {vdd} 0 0.3n 0.3n 244.7n 500n)
vtrack_train track_train 0 pulse(0 {vdd} 250n 0.3n 0.3n 244.7n 500n)
vearly_train early_train 0 pulse(0 {vdd} 250n 0.3n 0.3n 241.7n 500n)
vstretch stretch 0 pwl(0 0 4u 0 4.0003u {vdd} 6.245u {vdd} 6.2453u 0 9u 0 9.0003u {vdd} 11.245u {vdd} 11.2453u 0)
bhold ph_hold 0 v = max(v(hold_train), v(stretch))
btrack ph_track 0 v = min(v(track_train), {vdd} - v(stretch))
bearly ph_early 0 v = min(v(early_train), {vdd} - v(stretch))

* at the default tolerance the held values carry tens of microvolts of solver error, which
* the spectrum and the model's fits would read as distortion
.option reltol=1e-4

.control
tran 0.5n 11.1u 0 1n
wrdata step.dat v(out)
.endc
.end
