on-resistance of the input, reset and flip switches

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases through 100 ohm, hold first rises at 500 ns so that the run starts with every switch open
vtrack track_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 244.7n 500n)
rtrack track_source track 100
vearly early_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 241.7n 500n)
rearly early_source track_early 100
vhold hold_source 0 pulse(0 {vdd} 500n 0.3n 0.3n 244.7n 500n)
rhold hold_source hold 100

* input switch, one input level per period, sensed with a 5k load
vin vin_source 0 pwl(0 0.4 499n 0.4 500n 0.9 999n 0.9 1000n 1.4)
rin vin_source vin 100
xinput vin bottom_in track vdd vss bootstrap_switch
cin bottom_in 0 2p
rload_in bottom_in 0 5k

* reset switch, both ends at vcm, sensed with a 20k load on x
vcm_reset cm_reset 0 0.9
rcm_reset cm_reset vcm_a 500
vbottom_a bottom_a 0 0.9
vout_a out_a 0 0.9
xreset_network bottom_a x_a out_a vcm_a track_early hold vdd vss sampling_network
rload_x x_a 0 20k

* flip switch, one output level per hold, sensed with a 20k load on bottom
vcm_flip cm_flip 0 0.9
rcm_flip cm_flip vcm_b 500
vout_b out_b 0 pwl(0 0.4 749n 0.4 750n 0.9 1249n 0.9 1250n 1.4)
xflip_network bottom_b x_b out_b vcm_b track_early hold vdd vss sampling_network
rload_bottom bottom_b 0 20k

.option reltol=1e-4

.control
tran 0.1n 1750n

* input path from the vin port, series resistor and switch together
let ron_in = (v(vin) - v(bottom_in)) / (v(bottom_in) / 5k)
meas tran ron_04 find ron_in at=450n
meas tran ron_09 find ron_in at=950n
meas tran ron_14 find ron_in at=1450n
let ron_max = max(ron_04, max(ron_09, ron_14))
let ron_min = min(ron_04, min(ron_09, ron_14))
let ron_delta = ron_max - ron_min

* switch alone
let ron_main = (v(xinput.source) - v(bottom_in)) / (v(bottom_in) / 5k)
meas tran main_04 find ron_main at=450n
meas tran main_14 find ron_main at=1450n
let main_max = max(main_04, main_14)

* boost ratio at both ends of the range
let ratio = (v(xinput.gate) - v(xinput.source)) / v(vdd)
meas tran ratio_04 find ratio at=450n
meas tran ratio_14 find ratio at=1450n
let boost_ratio = min(ratio_04, ratio_14)

* reset switch
let ron_reset = (v(out_a) - v(x_a)) / (v(x_a) / 20k)
meas tran reset_1 find ron_reset at=450n
meas tran reset_2 find ron_reset at=950n
meas tran reset_3 find ron_reset at=1450n
let reset_ron = max(reset_1, max(reset_2, reset_3))

* flip switch
let ron_flip = (v(out_b) - v(bottom_b)) / (v(bottom_b) / 20k)
meas tran flip_04 find ron_flip at=700n
meas tran flip_09 find ron_flip at=1200n
meas tran flip_14 find ron_flip at=1700n
let flip_max = max(flip_04, max(flip_09, flip_14))

* tracking pole with the 2 pF sampling capacitor
let track_pole = 1e-6 / (2 * pi * (reset_ron + ron_max + 100) * 2p)

echo "ron_min_ohm = $&ron_min"
echo "ron_max_ohm = $&ron_max"
echo "ron_delta_ohm = $&ron_delta"
echo "switch_ron_max_ohm = $&main_max"
echo "boost_ratio = $&boost_ratio"
echo "reset_ron_ohm = $&reset_ron"
echo "flip_ron_max_ohm = $&flip_max"
echo "track_pole_mhz = $&track_pole"
.endc
.end
