.subckt bootstrap_switch vin bottom track vdd vss

* every device on a phase node is thick oxide (g5v0d10v5, rated 5 v). at 1.9 v the phase
* edges kick these nodes past the rails through the gate-drain capacitance, which a 1.8 v
* oxide between two such nodes cannot take. thick devices are about five times weaker than
* thin ones at equal width, so they are five times wider for the same delays.

* phase inverters
xinvertn track_b track vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinvertp track_b track vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* delayed phases
* the stages set the turn-off order. delay1 turns on xbottom, which collapses the capacitor
* bottom slowly enough for the gate to follow through xboost, and track_ddd then starts the
* gate pull-down and opens the boost device. at turn-on the pull-down opens on track_b, the
* boost device closes on track_dd and the capacitor bottom is released last on track_ddd.
* as the flip switch, the turn-on sets how the op-amp slews into hold, and the held value
* keeps a level-dependent trace of it: an earlier release cost up to 4 dB of SFDR at tt.
xdelay1pb delay1_up vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18
xdelay1pa delay1 track delay1_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xdelay1na delay1 track delay1_down vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xdelay1nb delay1_down vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xsharp1n track_d delay1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsharp1p track_d delay1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdelay2pb delay2_up vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdelay2pa delay2 track_d delay2_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xdelay2na delay2 track_d delay2_down vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xdelay2nb delay2_down vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38
xsharp2n track_dd delay2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsharp2p track_dd delay2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdelay3pb delay3_up vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdelay3pa delay3 track_dd delay3_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdelay3na delay3 track_dd delay3_down vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdelay3nb delay3_down vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ slow fall, holds the capacitor bottom through the turn-on charge sharing
xcdelay3 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsharp3n track_ddd delay3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsharp3p track_ddd delay3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsharp4n discharge track_ddd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsharp4p discharge track_ddd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input switch
* the poly resistor carries most of the path resistance, so the total stays within 100 to
* 150 ohm although the switch alone varies about three times over the corners.
xseries vin source vss sky130_fd_pr__res_high_po_5p73 l=0.74 $ 114 ohm at tt, about half of it in the head
xmain bottom gate source vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 5 to 14 ohm over corners, so the poly sets the window

* boost capacitor and its charge path
* the n-wells of xcharge and xboost sit on boost_top, which rises above vdd.
xcboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcboost2 boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF more, so the top dips little when it shares with the gate at turn-on
xcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed boost_top discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the capacitor about 17 mV under vdd at ff, 1.9 v, so the turn-on kicks stay within it
xbottom boost_bottom delay1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ small, sets the collapse rate
xbottomhold boost_bottom discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds the bottom while the top is dragged or shared, small so its release kicks the bottom little

* boost path
* xfollow takes the switch source and not vin, so the drop across xseries stays out of vgs.
xboost gate boost_gate boost_top boost_top sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, the gate must follow the collapse
xfollow source gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, it fights the collapse
xboostupa boost_up track_dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xboostupb boost_gate track_ddd boost_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xboostdn boost_gate track_dd boost_bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ weak, so the turn-on charge sharing is gradual
xboosthold boost_gate gate boost_bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so xboostupb can open the boost device

* gate pull-down
* the cascode source is parked at vdd in track. the park on track_b also lifts the gate
* towards vdd before the boost device closes, which keeps the boost level up.
xcascode gate vdd cascode_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpark1 cascode_source track_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpark2 cascode_source discharge vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpull1 cascode_source discharge pull_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpull2 pull_stack track_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xccascode cascode_source vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ takes the kick of xpull1's gate edge while neither park device holds the node

.ends bootstrap_switch
