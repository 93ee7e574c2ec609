noise: hold output noise estimate from .noise, kT/C at 105 C plus the op-amp's own noise in hold and in track
.param state=1
vsup vdd 0 {vdd}
.include benches/fixture/leaves.spice
vsig sig 0 0.9
vamp amp_out out 0

* phases start low; a phase of the other kind charges the boost capacitors, then the final state holds
vhold ph_hold 0 pwl(0 0 10n 0 11n {vdd*(1-state)} 280n {vdd*(1-state)} 281n 0 290n 0 291n {vdd*state})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})

* operating point aids, open at the loop crossover and noiseless
* each aid starts at the boosted level that the switch reaches (0.94 vdd above its source for
* the bootstrapped switches, 0.78 of vdd + vcm for the reset switch), so it barely loads the transient
* in hold out sets x; the boosted gates of the closed switches keep their transient levels
rlevel out x 1g noisy=0
vaid_flip aid_flip 0 dc {0.9 + 0.94*vdd}
raid_flip aid_flip xsample.xflip.gate 10meg noisy=0
vaid_input aid_input 0 dc {0.9 + 0.94*vdd}
raid_input aid_input xinput.gate 10meg noisy=0
vaid_reset aid_reset 0 dc {0.78*(vdd + 0.9)}
raid_reset aid_reset xsample.reset_gate 10meg noisy=0

* a second sampling network with both switches open, driven at its bottom plate, so the
* current into its held top plate gives cs as drawn
xcs_probe cs_bottom cs_top cs_out cs_vcm cs_off cs_off vdd 0 sampling_network
vcs_bottom cs_bottom 0 dc 0.9 ac 1
vcs_top cs_top 0 dc 0.9
vcs_out cs_out 0 dc 0.9
vcs_vcm cs_vcm 0 dc 0.9
vcs_off cs_off 0 dc 0

.control

* sampling capacitor at this corner
ac lin 1 1meg 1meg
let cs = mag(i(vcs_top)) / (2 * pi * 1e6)
print cs > sampling_capacitor.txt

* op-amp noise at out in hold
alterparam state = 1
reset
alter vcm_src ac = 1
tran 0.5n 600n 0 1n
meas tran flip_gate find v(xsample.xflip.gate) at=590n
meas tran hold_supply find v(vdd) at=590n
let hold_level = hold_supply
alter @vhold[pwl] = [ 0 $&hold_level 1 $&hold_level ]
alter @vtrack[pwl] = [ 0 0 1 0 ]
alter @vearly[pwl] = [ 0 0 1 0 ]

* the boosted node leaks (about 1 nA at 105 C), so the aid is set
* to the transient level by a chord iteration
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
echo "hold: flip gate $&v(xsample.xflip.gate) V against $flip_target V in the transient, out $&v(out) V"
noise v(out) vcm_src dec 20 1k 1g 1
print all > noise_hold.txt

* op-amp noise at x in track, which the reset switch samples onto cs
alterparam state = 0
reset
alter vcm_src ac = 1
tran 0.5n 600n 0 1n
meas tran input_gate find v(xinput.gate) at=590n
meas tran reset_gate find v(xsample.reset_gate) at=590n
meas tran track_supply find v(vdd) at=590n
let track_level = track_supply
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @vtrack[pwl] = [ 0 $&track_level 1 $&track_level ]
alter @vearly[pwl] = [ 0 $&track_level 1 $&track_level ]

set input_target = "$&input_gate"
set reset_target = "$&reset_gate"
set input_aid = "$input_target"
alter vaid_input dc = $input_aid
set reset_aid = "$reset_target"
alter vaid_reset dc = $reset_aid
op
set input_first = "$&v(xinput.gate)"
let input_next = $input_target + 0.2
set input_aid = "$&input_next"
alter vaid_input dc = $input_aid
set reset_first = "$&v(xsample.reset_gate)"
let reset_next = $reset_target + 0.2
set reset_aid = "$&reset_next"
alter vaid_reset dc = $reset_aid
op
let input_slope = (v(xinput.gate) - $input_first) / 0.2
set input_slope = "$&input_slope"
let reset_slope = (v(xsample.reset_gate) - $reset_first) / 0.2
set reset_slope = "$&reset_slope"
repeat 4
  let input_next = $input_aid + ($input_target - v(xinput.gate)) / $input_slope
  set input_aid = "$&input_next"
  alter vaid_input dc = $input_aid
  let reset_next = $reset_aid + ($reset_target - v(xsample.reset_gate)) / $reset_slope
  set reset_aid = "$&reset_next"
  alter vaid_reset dc = $reset_aid
  op
end
echo "track: gates $&v(xinput.gate) V and $&v(xsample.reset_gate) V against $input_target V and $reset_target V in the transient"
noise v(x) vcm_src dec 20 1k 1g 1
print all > noise_track.txt
.endc
.end
