powerup: switch stress and junctions through a supply ramp with the phases low, and three periods after it
vsup vdd 0 pwl(0 0 5u {vdd})
.include benches/fixture/leaves.spice
.include benches/fixture/stress_nets.spice
vjoin amp_out out 0

* the controller holds its phases low while the supply ramps, then runs from the hold edge at 5 us
vsig sig 0 0.4
vhold ph_hold 0 pulse(0 {vdd} 5u 0.3n 0.3n 244.7n 500n)
vtrack ph_track 0 pulse(0 {vdd} 5.25u 0.3n 0.3n 244.7n 500n)
vearly ph_early 0 pulse(0 {vdd} 5.25u 0.3n 0.3n 241.7n 500n)

.control
tran 20p 6.55u 0 100p
set filetype = binary
write stress.raw
.endc
.end
