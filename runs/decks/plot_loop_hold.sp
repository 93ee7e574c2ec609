plot_loop_hold: loop gain in hold by Tian's method at out = 0.9 V, written to loop_hold.dat
.param level=0.9 state=1
vsup vdd 0 {vdd}
.include benches/fixture/leaves.spice
vsig sig 0 {level}

* phases start low; a phase of the other kind charges the boost capacitors, then the final state holds
vhold ph_hold 0 pwl(0 0 10n 0 11n {vdd*(1-state)} 280n {vdd*(1-state)} 281n 0 290n 0 291n {vdd*state})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})

* loop probe at the op-amp output
vprobe amp_out out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* operating point aids, open at the loop crossover and noiseless
* each aid starts at the boosted level expected from a 0.94 boost ratio, so it barely loads the transient
* out sets x through a level source, and the flip switch's boosted gate keeps its transient level
* inductors in these paths stall the transient, so they are noiseless resistors
vlevel out level_x dc {level - 0.9}
rlevel level_x x 1g noisy=0
vaid_flip aid_flip 0 dc {level + 0.94*vdd}
raid_flip aid_flip xsample.xflip.gate 10meg noisy=0

.control
set target = 0.9

tran 0.5n 600n 0 1n
meas tran gate_level find v(xsample.xflip.gate) at=590n
meas tran supply find v(vdd) at=590n
let hold_level = supply
alter @vhold[pwl] = [ 0 $&hold_level 1 $&hold_level ]
alter @vtrack[pwl] = [ 0 0 1 0 ]
alter @vearly[pwl] = [ 0 0 1 0 ]

* the boosted node leaks (about 1 nA at 105 C), so the aid is set
* to the transient level by a chord iteration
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
let out_error = abs(v(out) - $target) * 1e3
echo "out = $&v(out) V, gp = $&v(xamp.xout.gp) V, gn = $&v(xamp.xout.gn) V, flip gate = $&v(xsample.xflip.gate) V"
* the output stage's supply carries the output pfet and the 0.6 uA comparator branch
let iq = i(vout_supply) * 1e6
echo "output stage supply current = $&iq uA, level error = $&out_error mV"
set level_missed = 0
if out_error > 10
  echo "out misses its level of $target V"
  set level_missed = 1
end

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1k 2g
let tv = -v(amp_out)/v(out)
set voltage_plot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 2g
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = ({$voltage_plot}.tv * ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi * cph(loop)
wrdata loop_hold.dat loop_db loop_phase
meas ac gain_db find loop_db at=1k
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let pm = 180 + crossover_phase
let crossover_mhz = crossover / 1e6
echo "level $target V: loop gain $&gain_db dB, crossover $&crossover_mhz MHz, margin $&pm deg"
* a missed level voids the margin, as in the bench
if $level_missed > 0
  let pm = -1000
end
echo "pm_deg = $&pm"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
