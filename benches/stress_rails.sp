stress_rails: terminal-pair voltages and junctions of the switches and their drivers with inputs at the rails
vsup vdd 0 {vdd}
.include benches/fixture/leaves.spice
.include benches/fixture/clocks.spice
.include benches/fixture/stress_nets.spice
vjoin amp_out out 0

* each level is set 100 ns into a hold and taken at the next hold edge: 0.4 V held from 0.5 us,
* vss from 1 us, vdd from 1.5 us and 0.4 V again from 2 us. the input switch tracks both rails,
* and the reset switch closes onto a held output at each rail.
vsig sig 0 pwl(0 0.4 0.6u 0.4 0.61u 0 1.1u 0 1.11u {vdd} 1.6u {vdd} 1.61u 0.4)

* steps of at most 50 ps, as in the stress bench, whose figures moved by 1.9 mV or less against
* 20 ps (runs/switch_timing.md); this deck was not compared at 20 ps
.control
tran 20p 2.05u 0 50p
set filetype = binary
write stress.raw
.endc
.end
