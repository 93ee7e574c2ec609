op-amp open-loop response as a follower with a broken loop
.include cells/opamp.spice
.param cload=4p vo=0.9
vsup vdd 0 {vdd}
vcm inp 0 0.9
iref 0 iref 10u
rref iref 0 10meg
vshift out fbm {vo-0.9}
lfb fbm inn 1g
cin inn ac_in 1
vac ac_in 0 dc 0 ac 1
xop inn inp out iref vdd 0 opamp
cl out 0 {cload}
.control
foreach v 0.4 0.9 1.4
alterparam vo=$v
reset
op
print v(out)
ac dec 40 1k 1g
let lg = -v(out)/v(inn)
let lgdb = db(lg)
let ph = 180/pi*cph(lg)
meas ac a0 find lgdb at=1k
meas ac fc when lgdb=0
meas ac phc find ph when lgdb=0
let pm = phc + 180
echo "gain_db = $&a0"
let fcm = fc/1e6
echo "fc_mhz = $&fcm"
echo "pm_deg = $&pm"
end
.endc
.end
