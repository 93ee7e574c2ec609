input_capacitance: capacitance at x in hold, pair gate and negative Miller capacitors together
.include cells/opamp.spice
vsup vdd 0 {vdd}

vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 500
iref_src 0 iref 10u
rref iref 0 10meg
vsig sig 0 0.9
rin sig vin 100
rtrack ph_track track 100
rearly ph_early track_early 100
rhold ph_hold hold 100
xinput vin bottom track vdd 0 bootstrap_switch
xsample bottom x out vcm track_early hold vdd 0 sampling_network
vsense x x_amp 0
xamp x_amp vcm out iref vdd 0 opamp
cadc out 0 2p
iinject 0 out dc 0 ac 1

* one track phase to charge the boost capacitors, then hold
vhold ph_hold 0 pwl(0 0 290n 0 291n {vdd})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd} 280n {vdd} 281n 0)
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd} 278n {vdd} 279n 0)

* operating point aids, noiseless
* each aid starts at the boosted level expected from a 0.94 boost ratio, so it barely loads the transient
rlevel out x 1g noisy=0
vaid_flip aid_flip 0 dc {0.9 + 0.94*vdd}
raid_flip aid_flip xsample.xflip.gate 10meg noisy=0

.control
tran 0.5n 600n 0 1n
meas tran flip_gate find v(xsample.xflip.gate) at=590n
meas tran supply find v(vdd) at=590n
let hold_level = supply
alter @vhold[pwl] = [ 0 $&hold_level 1 $&hold_level ]
alter @vtrack[pwl] = [ 0 0 1 0 ]
alter @vearly[pwl] = [ 0 0 1 0 ]
set flip_target = "$&flip_gate"
set flip_aid = "$flip_target"
alter vaid_flip dc = $flip_aid
op
set flip_first = "$&v(xsample.xflip.gate)"
let flip_next = $flip_target + 0.2
set flip_aid = "$&flip_next"
alter vaid_flip dc = $flip_aid
op
let flip_slope = (v(xsample.xflip.gate) - $flip_first) / 0.2
set flip_slope = "$&flip_slope"
repeat 4
  let flip_next = $flip_aid + ($flip_target - v(xsample.xflip.gate)) / $flip_slope
  set flip_aid = "$&flip_next"
  alter vaid_flip dc = $flip_aid
  op
end
ac dec 20 100k 100meg
let cx = imag(i(vsense) / v(x)) / (2 * pi * frequency) * 1e15
meas ac cx_1meg_ff find cx at=1meg
meas ac cx_10meg_ff find cx at=10meg
.endc
.end
