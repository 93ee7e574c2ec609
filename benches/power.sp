power: full-scale tone at 2 MS/s, supply current over four periods
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

vsig sig 0 sin(0.9 0.5 468.75k)

.control
tran 0.5n 3.5u 0 1n
meas tran isupply avg i(vsup) from=1.5u to=3.5u
meas tran vsupply avg v(vdd) from=1.5u to=3.5u
* the reference current is counted at the supply voltage
let power = (-isupply + 10e-6) * vsupply * 1e3
echo "power_mw = $&power"
.endc
.end
