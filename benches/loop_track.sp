loop_track: loop gain in track by Tian's method, input at 0.4, 0.9 and 1.4 V
.param level=0.9 state=0
vsup vdd 0 {vdd}
.include benches/fixture/leaves.spice
vsig sig 0 dc {level} ac 0

* phases start low; a phase of the other kind charges the boost capacitors, then the final state holds
vhold ph_hold 0 pwl(0 0 10n 0 11n {vdd*(1-state)} 280n {vdd*(1-state)} 281n 0 290n 0 291n {vdd*state})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})

* loop probe at the op-amp output
vprobe amp_out out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* operating point aids for the boosted gates, open at the loop crossover and noiseless
* each aid starts at the boosted level that the switch reaches (0.94 vdd above its source for
* the bootstrapped switches, 0.78 of vdd + vcm for the reset switch), so it barely loads the transient
vaid_input aid_input 0 dc {level + 0.94*vdd}
raid_input aid_input xinput.gate 10meg noisy=0
vaid_reset aid_reset 0 dc {0.78*(vdd + 0.9)}
raid_reset aid_reset xsample.reset_gate 10meg noisy=0

.control
let pm_worst = 1000
foreach target 0.4 0.9 1.4
  alterparam level = $target
  reset

  tran 0.5n 500n 0 1n
  meas tran input_gate find v(xinput.gate) at=490n
  meas tran reset_gate find v(xsample.reset_gate) at=490n
  meas tran supply find v(vdd) at=490n
  let track_level = supply
  alter @vhold[pwl] = [ 0 0 1 0 ]
  alter @vtrack[pwl] = [ 0 $&track_level 1 $&track_level ]
  alter @vearly[pwl] = [ 0 $&track_level 1 $&track_level ]

  * the boosted nodes leak (about 1 nA at 105 C), so the aids are set
  * to the transient levels by a chord iteration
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
  * path resistances from a 1 mhz drive of the input, whose current reaches cs through the input path
  * and leaves x through the reset switch; the reset figure neglects the current into the pair gate
  set op_plot = $curplot
  alter vsig ac = 1
  ac lin 1 1meg 1meg
  let path_current = (v(sig) - v(vin)) / 100
  let input_path = real((v(vin) - v(bottom)) / path_current)
  let reset_path = real((v(x) - v(out)) / path_current)
  set input_path = "$&input_path"
  set reset_path = "$&reset_path"
  alter vsig ac = 0
  setplot $op_plot
  let ron_input = $input_path
  let ron_reset = $reset_path
  let aid_current = (v(aid_input) - v(xinput.gate)) / 10e6 * 1e9
  echo "level $target V: input switch $&ron_input ohm, reset switch $&ron_reset ohm, out $&v(out) V, gates $&v(xinput.gate) V and $&v(xsample.reset_gate) V, input gate aid $&aid_current nA"
  if ron_input < 100
    echo "input switch below 100 ohm"
    let pm_worst = -1000
  end
  if ron_input > 150
    echo "input switch above 150 ohm"
    let pm_worst = -1000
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
  meas ac gain_db find loop_db at=1k
  meas ac crossover when loop_db=0
  meas ac crossover_phase find loop_phase when loop_db=0
  let pm = 180 + crossover_phase
  let crossover_mhz = crossover / 1e6
  echo "level $target V: loop gain $&gain_db dB, crossover $&crossover_mhz MHz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
  end
end
echo "pm_deg = $&pm_worst"
.endc
.end
