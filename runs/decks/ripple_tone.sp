ripple_tone: the 468.75 kHz tone with 10 mV of ripple at 312.5 kHz on vdd, bin 10 of the 64-point record
.include cells/trackhold.spice
vsup vdd 0 sin({vdd} 10m 312.5k)
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

vsig sig 0 sin(0.9 0.5 468.75k)

.control
tran 0.5n 33.3u 0 1n
wrdata tone.dat v(out)
.endc
.end
