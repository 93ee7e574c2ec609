.subckt bootstrap_switch vin bottom track vdd vss

* phase inverters
xinvertn track_b track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed phases
* The slow stages set the turn-off order. The capacitor bottom is ramped down on delay1,
* which brings the gate down to about vdd, then the boost device opens on track_dd and the
* gate pull-down closes on discharge. At turn-on the pull-down opens on track_b first and
* the capacitor bottom is released last.
xdelay1pa delay1_up track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay1pb delay1 vss delay1_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay1nb delay1 vdd delay1_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay1na delay1_down track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdelay1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsharp1n track_d delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsharp1p track_d delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2pa delay2_up track_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2pb delay2 vss delay2_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay2nb delay2 vdd delay2_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2na delay2_down track_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdelay2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xsharp2n track_dd delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp2p track_dd delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay3pa delay3_up track_dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay3pb delay3 vss delay3_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdelay3nb delay3 vdd delay3_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay3na delay3_down track_dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcdelay3 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xsharp3n track_ddd delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsharp3p track_ddd delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp4n discharge track_ddd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp4p discharge track_ddd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switch
xmain bottom gate vin vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ ron 140 ohm at ss_hot

* boost capacitor and its charge path
* The n-wells of xcharge and xboost sit on boost_top, which rises above vdd.
xcboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF, boost ratio 0.94
xcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom boost_bottom delay1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides xfollow in the collapse
xbottomhold boost_bottom discharge vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps the bottom plate at vss while the gate charges

* boost path
xboost gate boost_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate follows the top plate during the collapse
xfollow vin gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, it fights the collapse
xboostup boost_gate track_dd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostdn boost_gate track_dd boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboosthold boost_gate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so xboostup can open the boost device
* The opening boost device kicks the floating gate upwards. track_dd falls at the same
* moment, so a small capacitor from it cancels most of the kick.
xcompensate gate track_dd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* gate pull-down
* The cascode source is parked at vdd while the gate is boosted, so the cascode never
* holds more than vin across it.
xcascode gate vdd cascode_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark1 cascode_source track_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark2 cascode_source discharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull1 cascode_source discharge pull_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull2 pull_stack track_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 gate vss 4f
cw2 boost_top vss 5f
cw3 boost_bottom vss 3f
cw4 boost_gate vss 1f
cw5 bottom vss 3f
cw6 track_b vss 2f
cw7 cascode_source vss 3f

.ends bootstrap_switch
