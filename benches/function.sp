function: held output against five dc levels
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

* levels change in hold, 100 ns after edges 2, 4, 6 and 8, and are taken at edges 3, 5, 7, 9 and 11
vsig sig 0 pwl(0 0.4 1.1u 0.4 1.11u 0.65 2.1u 0.65 2.11u 0.9 3.1u 0.9 3.11u 1.15 4.1u 1.15 4.11u 1.4)

.control
tran 0.5n 5.8u 0 1n
wrdata levels.dat v(out) v(sig)
.endc
.end
