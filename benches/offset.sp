offset: mid-scale input, one mismatch sample a run
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

vsig sig 0 0.9

.control
tran 0.5n 1.8u 0 1n
wrdata levels.dat v(out) v(sig)
.endc
.end
