stress: terminal-pair voltages of the switches and their drivers at the ends of the range
vsup vdd 0 {vdd}
.include benches/fixture/leaves.spice
.include benches/fixture/clocks.spice
vjoin amp_out out 0

* the input sits at the top of the range for three samples, then at the bottom. the held
* output is 1.4 V in the fourth hold and 0.4 V in the fifth, so the reset switch closes onto
* both ends at the tracks that follow, and both switches are boosted at both ends.
vsig sig 0 pwl(0 1.4 1.6u 1.4 1.61u 0.4)

.control
* every net of the input switch, the flip switch and the reset switch with its drivers
save v(xinput.track_b) v(track) v(vdd) v(xinput.delay1_up) v(xinput.delay1)
+ v(xinput.delay1_down) v(xinput.track_d) v(xinput.delay2_up) v(xinput.delay2)
+ v(xinput.delay2_down) v(xinput.track_dd) v(xinput.delay3_up) v(xinput.delay3)
+ v(xinput.delay3_down) v(xinput.track_ddd) v(xinput.discharge) v(vin)
+ v(xinput.source) v(bottom) v(xinput.gate) v(xinput.boost_top)
+ v(xinput.boost_bottom) v(xinput.boost_gate) v(xinput.boost_up)
+ v(xinput.cascode_source) v(xinput.pull_stack)
+ v(xsample.xflip.track_b) v(hold) v(xsample.xflip.delay1_up) v(xsample.xflip.delay1)
+ v(xsample.xflip.delay1_down) v(xsample.xflip.track_d) v(xsample.xflip.delay2_up)
+ v(xsample.xflip.delay2) v(xsample.xflip.delay2_down) v(xsample.xflip.track_dd)
+ v(xsample.xflip.delay3_up) v(xsample.xflip.delay3) v(xsample.xflip.delay3_down)
+ v(xsample.xflip.track_ddd) v(xsample.xflip.discharge) v(out) v(xsample.xflip.source)
+ v(xsample.xflip.gate) v(xsample.xflip.boost_top) v(xsample.xflip.boost_bottom)
+ v(xsample.xflip.boost_gate) v(xsample.xflip.boost_up) v(xsample.xflip.cascode_source)
+ v(xsample.xflip.pull_stack)
+ v(x) v(xsample.reset_gate) v(xsample.reset_b) v(track_early) v(xsample.reset_d) v(xsample.reset_hold)
+ v(xsample.reset_reference) v(xsample.reset_top) v(xsample.reset_bottom) v(xsample.reset_boost_gate)
+ v(xsample.reset_boost_stack) v(xsample.reset_e) v(xsample.reset_pulse) v(xsample.reset_pulse_down)
tran 20p 2.6u 0 20p
set filetype = binary
write stress.raw
.endc
.end
