function: held output against five dc levels
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

* levels change in hold, 100 ns after edges 3, 5, 7 and 9, and are taken at edges 3, 5, 7, 9 and 11
vsig sig 0 pwl(0 0.4 1.6u 0.4 1.61u 0.65 2.6u 0.65 2.61u 0.9 3.6u 0.9 3.61u 1.15 4.6u 1.15 4.61u 1.4)

.control
tran 0.5n 5.8u 0 1n
wrdata levels.dat v(out) v(sig)
.endc
.end
