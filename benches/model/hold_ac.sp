* closed hold loop from vcm to out, at the operating point of loop_hold with out at 0.9 V
vsup vdd 0 {vdd}
vsig sig 0 0.9

* phases start low; a track phase charges the boost capacitors, then hold stays high
vhold ph_hold 0 pwl(0 0 280n 0 281n 0 290n 0 291n {vdd})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd} 280n {vdd} 281n 0)
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd} 280n {vdd} 281n 0)

* operating point aids as in loop_hold
vlevel out level_x dc 0
rlevel level_x x 1g noisy=0
vaid_flip aid_flip 0 dc {0.9 + 0.94*vdd}
raid_flip aid_flip xsample.xflip.gate 10meg noisy=0
vprobe amp_out out dc 0

.control
tran 0.5n 600n 0 1n
meas tran gate_level find v(xsample.xflip.gate) at=590n
meas tran supply find v(vdd) at=590n
let hold_level = supply
alter @vhold[pwl] = [ 0 $&hold_level 1 $&hold_level ]
alter @vtrack[pwl] = [ 0 0 1 0 ]
alter @vearly[pwl] = [ 0 0 1 0 ]

* chord iteration of the flip gate aid, as in loop_hold
set flip_target = "$&gate_level"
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
echo "hold point: out $&v(out) V, flip gate $&v(xsample.xflip.gate) V"

alter vcm_src ac = 1
ac dec 40 10k 1g
let response = v(out) / v(vcm)
wrdata hold_ac.dat response
.endc
