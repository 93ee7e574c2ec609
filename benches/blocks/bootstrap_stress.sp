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

set device = ( invertn invertp delay1pa delay1pb delay1nb delay1na sharp1n sharp1p delay2pa delay2pb delay2nb delay2na sharp2n sharp2p delay3pa delay3pb delay3nb delay3na sharp3n sharp3p sharp4n sharp4p main charge bottom bottomhold boost follow boostup boostdn boosthold cascode park1 park2 pull1 pull2 )
set drain  = ( xdut.track_b xdut.track_b xdut.delay1_up xdut.delay1 xdut.delay1 xdut.delay1_down xdut.track_d xdut.track_d xdut.delay2_up xdut.delay2 xdut.delay2 xdut.delay2_down xdut.track_dd xdut.track_dd xdut.delay3_up xdut.delay3 xdut.delay3 xdut.delay3_down xdut.track_ddd xdut.track_ddd xdut.discharge xdut.discharge bottom xdut.boost_top xdut.boost_bottom xdut.boost_bottom xdut.gate vin xdut.boost_gate xdut.boost_gate xdut.boost_gate xdut.gate xdut.cascode_source xdut.cascode_source xdut.cascode_source xdut.pull_stack )
set gate   = ( track track track vss vdd track xdut.delay1 xdut.delay1 xdut.track_d vss vdd xdut.track_d xdut.delay2 xdut.delay2 xdut.track_dd vss vdd xdut.track_dd xdut.delay3 xdut.delay3 xdut.track_ddd xdut.track_ddd xdut.gate xdut.gate xdut.delay1 xdut.discharge xdut.boost_gate xdut.gate xdut.track_dd xdut.track_dd xdut.gate vdd xdut.track_b xdut.discharge xdut.discharge xdut.track_b )
set source = ( vss vdd vdd xdut.delay1_up xdut.delay1_down vss vss vdd vdd xdut.delay2_up xdut.delay2_down vss vss vdd vdd xdut.delay3_up xdut.delay3_down vss vss vdd vss vdd vin vdd vss vss xdut.boost_top xdut.boost_bottom vdd xdut.boost_bottom xdut.boost_bottom xdut.cascode_source vdd vdd xdut.pull_stack vss )
set bulk   = ( vss vdd vdd vdd vss vss vss vdd vdd vdd vss vss vss vdd vdd vdd vss vss vss vdd vss vdd vss xdut.boost_top vss vss xdut.boost_top vss vdd vss vss vss vdd vdd vss vss )

* peak terminal voltages
echo "device      vgs      vgd      vds      vgb"
let worst = 0
let i = 1
while i <= 36
  set k = "$&i"
  let gs = vecmax(abs(v($gate[$k]) - v($source[$k])))
  let gd = vecmax(abs(v($gate[$k]) - v($drain[$k])))
  let ds = vecmax(abs(v($drain[$k]) - v($source[$k])))
  let gb = vecmax(abs(v($gate[$k]) - v($bulk[$k])))
  echo "$device[$k] $&gs $&gd $&ds $&gb"
  let worst = worst + (gs - worst) * (gs gt worst)
  let worst = worst + (gd - worst) * (gd gt worst)
  let worst = worst + (ds - worst) * (ds gt worst)
  let i = i + 1
end

let supply = v(vdd)[0]
let margin = supply - worst
echo "stress_max_v = $&worst"
echo "stress_margin_v = $&margin"
.endc
.end
