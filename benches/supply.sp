supply: output-referred supply rejection in hold from 10 kHz to 10 MHz, out at 0.4, 0.9 and 1.4 V
.param level=0.9 state=1
vsup vdd 0 dc {vdd} ac 0
.include benches/fixture/leaves.spice
vsig sig 0 {level}

* phases start low; a phase of the other kind charges the boost capacitors, then the final state holds
vhold ph_hold 0 pwl(0 0 10n 0 11n {vdd*(1-state)} 280n {vdd*(1-state)} 281n 0 290n 0 291n {vdd*state})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd*state} 280n {vdd*state} 281n 0 290n 0 291n {vdd*(1-state)})
vamp amp_out out 0

* operating point aids as in loop_hold, open from 1 kHz and noiseless
vlevel out level_x dc {level - 0.9}
rlevel level_x x 1g noisy=0
vaid_flip aid_flip 0 dc {level + 0.94*vdd}
raid_flip aid_flip xsample.xflip.gate 10meg noisy=0

.control
let worst_10k = 1000
let worst_100k = 1000
let worst_1meg = 1000
let worst_10meg = 1000
let missed = 0
foreach target 0.4 0.9 1.4
  alterparam level = $target
  reset

  tran 0.5n 600n 0 1n
  meas tran gate_level find v(xsample.xflip.gate) at=590n
  meas tran supply find v(vdd) at=590n
  let hold_level = supply
  alter @vhold[pwl] = [ 0 $&hold_level 1 $&hold_level ]
  alter @vtrack[pwl] = [ 0 0 1 0 ]
  alter @vearly[pwl] = [ 0 0 1 0 ]

  * the boosted node leaks, so its aid is set to the transient level by a chord iteration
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
  echo "out = $&v(out) V, gp = $&v(xamp.xout.gp) V, gn = $&v(xamp.xout.gn) V, level error = $&out_error mV"
  if out_error > 10
    echo "out misses its level of $target V"
    let missed = 1
  end

  * ripple on the whole vdd pin, then with the output stage's own supply branch kept quiet
  alter vsup ac = 1
  alter vout_supply ac = 0
  ac dec 20 5k 20meg
  let rejection = -db(v(out))
  wrdata supply_$target rejection
  meas ac at_10k find rejection at=10k
  meas ac at_100k find rejection at=100k
  meas ac at_1meg find rejection at=1meg
  meas ac at_10meg find rejection at=10meg
  meas ac band min rejection from=10k to=10meg
  echo "level $target V: rejection $&at_10k dB at 10 kHz, $&at_100k dB at 100 kHz, $&at_1meg dB at 1 MHz, $&at_10meg dB at 10 MHz, lowest $&band dB"
  if at_10k < worst_10k
    let worst_10k = at_10k
  end
  if at_100k < worst_100k
    let worst_100k = at_100k
  end
  if at_1meg < worst_1meg
    let worst_1meg = at_1meg
  end
  if at_10meg < worst_10meg
    let worst_10meg = at_10meg
  end

  alter vout_supply ac = 1
  ac dec 20 5k 20meg
  let first_stage = -db(v(out))
  meas ac first_100k find first_stage at=100k
  meas ac first_1meg find first_stage at=1meg
  echo "level $target V: output stage supply quiet, $&first_100k dB at 100 kHz, $&first_1meg dB at 1 MHz"
  alter vsup ac = 0
  alter vout_supply ac = 0
end
if missed > 0
  let worst_10k = -1000
  let worst_100k = -1000
  let worst_1meg = -1000
  let worst_10meg = -1000
end
echo "psrr_10k_db = $&worst_10k"
echo "psrr_100k_db = $&worst_100k"
echo "psrr_1meg_db = $&worst_1meg"
echo "psrr_10meg_db = $&worst_10meg"
.endc
.end
