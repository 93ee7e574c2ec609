reset switch device stress at full-scale input
.include cells/trackhold.spice
vsup vdd 0 {vdd}
vgnd vss 0 0
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

* input at the top of the range for three periods, then at the bottom. the reset switch
* closes on the held output, which the op-amp then takes back to vcm, so both ends of the
* range are seen across the switch.
vsig sig 0 pwl(0 1.4 1.1u 1.4 1.11u 0.4)

.control
tran 20p 2.5u 0 20p

set device = ( reset reset_invertn reset_invertp reset_delay1p reset_delay1n reset_sharp1n reset_sharp1p reset_delay2p reset_delay2n reset_sharp2n reset_sharp2p reset_delay3pa reset_delay3pb reset_delay3nb reset_delay3na reset_sharp3n reset_sharp3p reset_charge reset_bottom reset_bottomhold reset_boost reset_follow reset_boostup reset_boostdn reset_boosthold reset_cascode reset_park1 reset_park2 reset_pull1 reset_pull2 )
set drain  = ( xdut.x xdut.xsample.reset_b xdut.xsample.reset_b xdut.xsample.reset_delay1 xdut.xsample.reset_delay1 xdut.xsample.reset_d xdut.xsample.reset_d xdut.xsample.reset_delay2 xdut.xsample.reset_delay2 xdut.xsample.reset_dd xdut.xsample.reset_dd xdut.xsample.reset_delay3_up xdut.xsample.reset_delay3 xdut.xsample.reset_delay3 xdut.xsample.reset_delay3_down xdut.xsample.reset_discharge xdut.xsample.reset_discharge xdut.xsample.reset_top xdut.xsample.reset_bottom xdut.xsample.reset_bottom xdut.xsample.reset_gate xdut.xsample.reset_reference xdut.xsample.reset_boost_gate xdut.xsample.reset_boost_gate xdut.xsample.reset_boost_gate xdut.xsample.reset_gate xdut.xsample.reset_cascode xdut.xsample.reset_cascode xdut.xsample.reset_cascode xdut.xsample.reset_stack )
set gate   = ( xdut.xsample.reset_gate track_early track_early track_early track_early xdut.xsample.reset_delay1 xdut.xsample.reset_delay1 xdut.xsample.reset_d xdut.xsample.reset_d xdut.xsample.reset_delay2 xdut.xsample.reset_delay2 xdut.xsample.reset_dd vss vdd xdut.xsample.reset_dd xdut.xsample.reset_dd xdut.xsample.reset_dd xdut.xsample.reset_gate xdut.xsample.reset_delay1 xdut.xsample.reset_delay3 xdut.xsample.reset_boost_gate xdut.xsample.reset_gate xdut.xsample.reset_dd xdut.xsample.reset_dd xdut.xsample.reset_gate vdd xdut.xsample.reset_b xdut.xsample.reset_discharge xdut.xsample.reset_discharge xdut.xsample.reset_b )
set source = ( out vss vdd vdd vss vss vdd vdd vss vss vdd vdd xdut.xsample.reset_delay3_up xdut.xsample.reset_delay3_down vss vss vdd vdd vss vss xdut.xsample.reset_top xdut.xsample.reset_bottom vdd xdut.xsample.reset_bottom xdut.xsample.reset_bottom xdut.xsample.reset_cascode vdd vdd xdut.xsample.reset_stack vss )
set bulk   = ( vss vss vdd vdd vss vss vdd vdd vss vss vdd vdd vdd vss vss vss vdd xdut.xsample.reset_top vss vss xdut.xsample.reset_top vss vdd vss vss vss vdd vdd vss vss )

* peak terminal voltages after the first two periods, which start the op-amp from its
* operating point
let steady = time ge 1000n
echo "device      vgs      vgd      vds      vgb"
let worst = 0
let i = 1
while i <= 30
  set k = "$&i"
  let gs = vecmax(steady * abs(v($gate[$k]) - v($source[$k])))
  let gd = vecmax(steady * abs(v($gate[$k]) - v($drain[$k])))
  let ds = vecmax(steady * abs(v($drain[$k]) - v($source[$k])))
  let gb = vecmax(steady * abs(v($gate[$k]) - v($bulk[$k])))
  echo "$device[$k] $&gs $&gd $&ds $&gb"
  let worst = worst + (gs - worst) * (gs gt worst)
  let worst = worst + (gd - worst) * (gd gt worst)
  let worst = worst + (ds - worst) * (ds gt worst)
  let i = i + 1
end

* turn-off order at the last sampling edge: the boost device is taken as open below 0.5 V
* source-gate and the pull-down as started above 0.4 V on its gate
let half = v(vdd)[0] / 2
let boost_drive = v(xdut.xsample.reset_top) - v(xdut.xsample.reset_boost_gate)
let overdrive = v(xdut.xsample.reset_gate) - v(xdut.x)
meas tran early_edge when v(track_early)=half fall=1 from=2400n
meas tran boost_off when boost_drive=0.5 fall=1 from=2400n
meas tran pull_on when v(xdut.xsample.reset_discharge)=0.4 rise=1 from=2400n
meas tran gate_open when overdrive=0.5 fall=1 from=2400n
let boost_open = (boost_off - early_edge) * 1e9
let pulldown_start = (pull_on - early_edge) * 1e9
let boost_lead = pulldown_start - boost_open
let reset_open = (gate_open - early_edge) * 1e9

let supply = v(vdd)[0]
let margin = supply - worst
echo "stress_max_v = $&worst"
echo "stress_margin_v = $&margin"
echo "boost_open_ns = $&boost_open"
echo "pulldown_start_ns = $&pulldown_start"
echo "boost_lead_ns = $&boost_lead"
echo "reset_open_ns = $&reset_open"
.endc
.end
