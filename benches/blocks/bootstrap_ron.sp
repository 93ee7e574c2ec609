bootstrap switch on-resistance from vin to bottom

vsup vdd 0 {vdd}
vgnd vss 0 0

* track through 100 ohm, one input level per period
vtrack track_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 244.7n 500n)
rtrack track_source track 100
vin vin_source 0 pwl(0 0.4 499n 0.4 500n 0.9 999n 0.9 1000n 1.4)
rin vin_source vin 100
xdut vin bottom track vdd vss bootstrap_switch

* sampling capacitor and a 5k sense load
cs bottom 0 2p
rload bottom 0 5k

.option reltol=1e-4

.control
tran 0.1n 1500n
let ron = (v(vin) - v(bottom)) / (v(bottom) / 5k)
meas tran ron_04 find ron at=450n
meas tran ron_09 find ron at=950n
meas tran ron_14 find ron at=1450n
echo "ron_ohm = $&ron_04"
echo "ron_ohm = $&ron_09"
echo "ron_ohm = $&ron_14"
.endc
.end
