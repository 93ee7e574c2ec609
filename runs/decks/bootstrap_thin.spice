.subckt bootstrap_switch vin bottom track vdd vss

* phase inverters
xinvertn track_b track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertp track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed phases
* the stages set the turn-off order. delay1 turns on xbottom, which collapses the capacitor
* bottom slowly enough for the gate to follow through xboost, and track_ddd then starts the
* gate pull-down and opens the boost device. at turn-on the pull-down opens on track_b, the
* boost device closes on track_dd and the capacitor bottom is released last on track_ddd.
xdelay1pb delay1_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdelay1pa delay1 track delay1_up vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdelay1na delay1 track delay1_down vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1nb delay1_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcdelay1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xsharp1n track_d delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharp1p track_d delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay2pb delay2_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdelay2pa delay2 track_d delay2_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2na delay2 track_d delay2_down vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2nb delay2_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcdelay2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xsharp2n track_dd delay2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp2p track_dd delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelay3pb delay3_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelay3pa delay3 track_dd delay3_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay3na delay3 track_dd delay3_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3nb delay3_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, holds the capacitor bottom through the turn-on charge sharing
xcdelay3 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26
xsharp3n track_ddd delay3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp3p track_ddd delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp4n discharge track_ddd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsharp4p discharge track_ddd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input switch
* the poly resistor carries most of the path resistance, so the total stays within 100 to
* 150 ohm although the switch alone varies about three times over the corners.
xseries vin source vss sky130_fd_pr__res_high_po_5p73 l=0.74 $ 114 ohm at tt, about half of it in the head
xmain bottom gate source vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 5 to 14 ohm over corners, so the poly sets the window

* boost capacitor and its charge path
* the n-wells of xcharge and xboost sit on boost_top, which rises above vdd.
xcboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcboost2 boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF more, boost ratio about 0.92
xcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom boost_bottom delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, sets the collapse rate
xbottomhold boost_bottom discharge vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds the bottom while the top is dragged or shared

* boost path
* xfollow takes the switch source and not vin, so the drop across xseries stays out of vgs.
* the pull-down starts just before the boost device opens, so the opening kick lands on a
* gate that is already falling.
xboost gate boost_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the gate must follow the collapse
xfollow source gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, it fights the collapse
xboostupa boost_up track_dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xboostupb boost_gate track_ddd boost_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostdn boost_gate track_dd boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the turn-on charge sharing is gradual
xboosthold boost_gate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so xboostupb can open the boost device

* gate pull-down
* the cascode source is parked at vdd while the gate is boosted, so the cascode never
* holds more than vin across it.
xcascode gate vdd cascode_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark1 cascode_source track_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark2 cascode_source discharge vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpull1 cascode_source discharge pull_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull2 pull_stack track_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* edge decoupling
* the clock edges still kick these nets up to about 30 mV past the rails through the gate-drain
* capacitance at ff, 1.9 v. twice this area only brings that to about 25 mV and slows the
* turn-off by another 0.5 ns.
xctrack_b track_b vss sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26
xctrack_d track_d vss sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xctrack_dd track_dd vss sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xctrack_ddd track_ddd vss sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xcdischarge discharge vss sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xccascode_source cascode_source vss sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26
xcboost_up boost_up vss sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26

.ends bootstrap_switch
