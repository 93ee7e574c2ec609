stress: terminal-pair voltages and junctions of the switches and their drivers at the ends of the range
vsup vdd 0 {vdd}
.include benches/fixture/leaves.spice
.include benches/fixture/clocks.spice
.include benches/fixture/stress_nets.spice
vjoin amp_out out 0

* each level is set 100 ns into a hold and taken at the next hold edge: 0.4 V held from 0.5 us,
* 1.4 V from 1 us and 0.4 V again from 1.5 us. the reset switch closes onto both ends and the
* input switch tracks both ends.
vsig sig 0 pwl(0 0.4 0.6u 0.4 0.61u 1.4 1.1u 1.4 1.11u 0.4)

* steps of at most 50 ps: against 20 ps the figures moved by 1.9 mV or less at ff_cold and ss_cold
* (runs/switch_timing.md), in about a third of the time
.control
tran 20p 1.55u 0 50p
set filetype = binary
write stress.raw
.endc
.end
