charge injection of the reset switch onto x

vsup vdd 0 {vdd}
vgnd vss 0 0

* phases through 100 ohm, hold first rises at 500 ns
vearly early_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 241.7n 500n)
rearly early_source track_early 100
vhold hold_source 0 pulse(0 {vdd} 500n 0.3n 0.3n 244.7n 500n)
rhold hold_source hold 100

* input source plus input switch, one level per period
vin vin_source 0 pwl(0 0.4 499n 0.4 500n 0.9 999n 0.9 1000n 1.4)
rin vin_source bottom 250

* op-amp stand-in, a stiff 0.9 V behind 300 ohm with the 2 pF ADC load
vopamp opamp 0 0.9
ropamp opamp out 300
cload out 0 2p

vcm_source cm 0 0.9
rcm cm vcm 500

xdut bottom x out vcm track_early hold vdd vss sampling_network

.control
tran 20p 1500n 0 20p

* x just before and after the reset switch opens, output referred
meas tran before_04 find v(x) at=491.5n
meas tran after_04 find v(x) at=499n
meas tran before_09 find v(x) at=991.5n
meas tran after_09 find v(x) at=999n
meas tran before_14 find v(x) at=1491.5n
meas tran after_14 find v(x) at=1499n
let inject_04 = (before_04 - after_04) * 1000
let inject_09 = (before_09 - after_09) * 1000
let inject_14 = (before_14 - after_14) * 1000
let inject_min = min(inject_04, min(inject_09, inject_14))
let inject_max = max(inject_04, max(inject_09, inject_14))

* reset gate fall, from the track_early edge to the gate at 0.5 V above x
let overdrive = v(xdut.reset_gate) - v(x)
let half = v(vdd)[0] / 2
meas tran early_edge when v(track_early)=half fall=1 from=400n
meas tran gate_open when overdrive=0.5 fall=1 from=400n
meas tran gate_start when overdrive=1.3 fall=1 from=400n
let open_delay = (gate_open - early_edge) * 1e9
let gate_fall = (gate_open - gate_start) * 1e9

echo "inject_mv_min = $&inject_min"
echo "inject_mv_max = $&inject_max"
echo "reset_open_ns = $&open_delay"
echo "reset_fall_ns = $&gate_fall"
.endc
.end
