track_step: 10 mV step on vcm in track, overshoot of the unity-gain loop
.include cells/opamp.spice
vsup vdd 0 {vdd}

vcm_src vcm_ideal 0 pwl(0 0.9 1u 0.9 1.0003u 0.91)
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
xamp x vcm out iref vdd 0 opamp
cadc out 0 2p

* one hold phase to charge the boost capacitors, then track
vhold ph_hold 0 pwl(0 0 10n 0 11n {vdd} 280n {vdd} 281n 0)
vtrack ph_track 0 pwl(0 0 290n 0 291n {vdd})
vearly ph_early 0 pwl(0 0 290n 0 291n {vdd})

.control
tran 0.1n 2u 0 0.2n
meas tran before avg v(out) from=0.9u to=1u
meas tran after avg v(out) from=1.8u to=2u
meas tran peak max v(out) from=1u to=1.5u
let overshoot_pct = 100 * (peak - after) / (after - before)
echo "overshoot_pct = $&overshoot_pct"
wrdata track_step.dat v(out)
.endc
.end
