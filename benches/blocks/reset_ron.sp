reset switch on-resistance of the sampling network in track

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases through 100 ohm, hold first so that the flip switch has been exercised
vhold hold_source 0 pulse(0 {vdd} 0 0.3n 0.3n 244.7n 500n)
rhold hold_source hold 100
vearly early_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 241.7n 500n)
rearly early_source track_early 100

* both ends of the reset switch at vcm, sensed with a 20k load on x
vcm_source cm 0 0.9
rcm cm vcm 500
vbottom bottom 0 0.9
vout out 0 0.9
xdut bottom x out vcm track_early hold vdd vss sampling_network
rload x 0 20k

.option reltol=1e-4

.control
tran 0.1n 1000n
let ron = (v(out) - v(x)) / (v(x) / 20k)
meas tran reset_1 find ron at=480n
meas tran reset_2 find ron at=980n
echo "reset_ron_ohm = $&reset_1"
echo "reset_ron_ohm = $&reset_2"
.endc
.end
