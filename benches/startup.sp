startup: 5 us supply ramp, third sample after it
.include cells/trackhold.spice
* the supply ramps from zero while the controller holds its phases low, then runs from 5 us
vsup vdd 0 pwl(0 0 5u {vdd})
.include benches/fixture/trackhold.spice
vsig sig 0 1.2
vhold ph_hold 0 pulse(0 {vdd} 5u 0.3n 0.3n 244.7n 500n)
vtrack ph_track 0 pulse(0 {vdd} 5.25u 0.3n 0.3n 244.7n 500n)
vearly ph_early 0 pulse(0 {vdd} 5.25u 0.3n 0.3n 241.7n 500n)

.control
tran 0.5n 7u 0 1n
wrdata levels.dat v(out) v(sig)
.endc
.end
