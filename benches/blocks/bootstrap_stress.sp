bootstrap switch device stress at full-scale input

vsup vdd 0 {vdd}
vgnd vss 0 0

* track phase, four periods
vtrack track_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 244.7n 500n)
rtrack track_source track 100

* input at the top of the range
vin vin_source 0 1.4
rin vin_source vin 100

xdut vin bottom track vdd vss bootstrap_switch

* sampling capacitor, pulled to the low end of the range in hold
cs bottom 0 2p
vheld held 0 0.4
rheld bottom held 20k

.control
tran 20p 2u 0 20p

set device = ( invertn invertp delay1pb delay1pa delay1na delay1nb sharp1n sharp1p delay2pb delay2pa delay2na delay2nb sharp2n sharp2p delay3pb delay3pa delay3na delay3nb sharp3n sharp3p sharp4n sharp4p main charge bleed bottom bottomhold boost follow boostupa boostupb boostdn boosthold cascode park1 park2 pull1 pull2 )
set drain  = ( xdut.track_b xdut.track_b xdut.delay1_up xdut.delay1 xdut.delay1 xdut.delay1_down xdut.track_d xdut.track_d xdut.delay2_up xdut.delay2 xdut.delay2 xdut.delay2_down xdut.track_dd xdut.track_dd xdut.delay3_up xdut.delay3 xdut.delay3 xdut.delay3_down xdut.track_ddd xdut.track_ddd xdut.discharge xdut.discharge bottom xdut.boost_top xdut.boost_top xdut.boost_bottom xdut.boost_bottom xdut.gate xdut.source xdut.boost_up xdut.boost_gate xdut.boost_gate xdut.boost_gate xdut.gate xdut.cascode_source xdut.cascode_source xdut.cascode_source xdut.pull_stack )
set gate   = ( track track vss track track vdd xdut.delay1 xdut.delay1 vss xdut.track_d xdut.track_d vdd xdut.delay2 xdut.delay2 vss xdut.track_dd xdut.track_dd vdd xdut.delay3 xdut.delay3 xdut.track_ddd xdut.track_ddd xdut.gate xdut.gate xdut.discharge xdut.delay1 xdut.discharge xdut.boost_gate xdut.gate xdut.track_dd xdut.track_ddd xdut.track_dd xdut.gate vdd xdut.track_b xdut.discharge xdut.discharge xdut.track_b )
set source = ( vss vdd vdd xdut.delay1_up xdut.delay1_down vss vss vdd vdd xdut.delay2_up xdut.delay2_down vss vss vdd vdd xdut.delay3_up xdut.delay3_down vss vss vdd vss vdd xdut.source vdd vss vss vss xdut.boost_top xdut.boost_bottom vdd xdut.boost_up xdut.boost_bottom xdut.boost_bottom xdut.cascode_source vdd vdd xdut.pull_stack vss )
set bulk   = ( vss vdd vdd vdd vss vss vss vdd vdd vdd vss vss vss vdd vdd vdd vss vss vss vdd vss vdd vss xdut.boost_top vss vss vss xdut.boost_top vss vdd vdd vss vss vss vdd vdd vss vss )
* 1 marks a thin-oxide device; the thick ones are rated 5 V and reported apart
set thin   = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 )

* peak terminal voltages
echo "device      vgs      vgd      vds      vgb"
let worst = 0
let worst_thick = 0
let i = 1
while i <= 38
  set k = "$&i"
  let gs = vecmax(abs(v($gate[$k]) - v($source[$k])))
  let gd = vecmax(abs(v($gate[$k]) - v($drain[$k])))
  let ds = vecmax(abs(v($drain[$k]) - v($source[$k])))
  let gb = vecmax(abs(v($gate[$k]) - v($bulk[$k])))
  echo "$device[$k] $&gs $&gd $&ds $&gb"
  let thin = $thin[$k]
  let worst = worst + (gs - worst) * (gs gt worst) * thin
  let worst = worst + (gd - worst) * (gd gt worst) * thin
  let worst = worst + (ds - worst) * (ds gt worst) * thin
  let worst_thick = worst_thick + (gs - worst_thick) * (gs gt worst_thick) * (1 - thin)
  let worst_thick = worst_thick + (gd - worst_thick) * (gd gt worst_thick) * (1 - thin)
  let worst_thick = worst_thick + (ds - worst_thick) * (ds gt worst_thick) * (1 - thin)
  let i = i + 1
end

* gate fully low after the last track fall
let half = v(vdd)[0] / 2
meas tran track_edge when v(track)=half fall=1 from=1400n
meas tran gate_edge when v(xdut.gate)=0.3 fall=1 from=1400n
let gate_low = (gate_edge - track_edge) * 1e9

* turn-off order, the boost device taken as open below 0.5 V source-gate and the
* pull-down as started above 0.4 V on its gate
let boost_drive = v(xdut.boost_top) - v(xdut.boost_gate)
meas tran boost_off when boost_drive=0.5 fall=1 from=1400n
meas tran pull_on when v(xdut.discharge)=0.4 rise=1 from=1400n
let boost_lead = (pull_on - boost_off) * 1e9

let supply = v(vdd)[0]
let margin = supply - worst
echo "stress_max_v = $&worst"
echo "stress_margin_v = $&margin"
echo "stress_thick_v = $&worst_thick"
echo "gate_low_ns = $&gate_low"
echo "boost_lead_ns = $&boost_lead"
.endc
.end
