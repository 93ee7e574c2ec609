.subckt sampling_network bottom x out vcm track_early hold vdd vss

* sampling capacitor, top plate on x
* four equal units, 2.0 pF in all, since the generator draws at most 30 um a side
xcsample1 x bottom sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73
xcsample2 x bottom sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73
xcsample3 x bottom sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73
xcsample4 x bottom sky130_fd_pr__cap_mim_m3_1 w=15.73 l=15.73

* vcm decoupling, four equal units, 4 pF in all
xcdecouple1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcdecouple2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcdecouple3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcdecouple4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* flip switch
xflip out bottom hold vdd vss bootstrap_switch $ same cell as the input switch, 148 ohm at ss_hot

* reset switch
xreset x reset_gate out vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small for low injected charge

* reset phases
* the reset boost collapses the capacitor bottom first, then opens the boost device and
* starts the gate pull-down together on reset_dd, so the gate falls within 0.7 ns of
* track_early.
xreset_invertn reset_b track_early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_invertp reset_b track_early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_delay1p reset_delay1 track_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_delay1n reset_delay1 track_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcreset_delay1 reset_delay1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xreset_sharp1n reset_d reset_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_sharp1p reset_d reset_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_delay2p reset_delay2 reset_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_delay2n reset_delay2 reset_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcreset_delay2 reset_delay2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xreset_sharp2n reset_dd reset_delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_sharp2p reset_dd reset_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_delay3pa reset_delay3_up reset_dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_delay3pb reset_delay3 vss reset_delay3_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_delay3nb reset_delay3 vdd reset_delay3_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_delay3na reset_delay3_down reset_dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcreset_delay3 reset_delay3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xreset_sharp3n reset_discharge reset_dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_sharp3p reset_discharge reset_dd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* private vcm copy for the reset boost
* the boost capacitor bottom is charged from this node and not from out, so the
* charge it draws at each edge never reaches the op-amp loop while x is being sampled.
xreference vcm reset_reference vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 47k, 50 ns with creference
xcreference reset_reference vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* reset boost
* the n-wells of reset_charge and reset_boost sit on reset_top, which rises above vdd.
xcreset_boost reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
xreset_charge reset_top reset_gate vdd reset_top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_bottom reset_bottom reset_delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overrides reset_follow in the collapse
xreset_bottomhold reset_bottom reset_delay3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_boost reset_gate reset_boost_gate reset_top reset_top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_follow reset_reference reset_gate reset_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, it fights the collapse
xreset_boostup reset_boost_gate reset_dd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_boostdn reset_boost_gate reset_dd reset_bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_boosthold reset_boost_gate reset_gate reset_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so reset_boostup can open the boost device
xcreset_compensate reset_gate reset_dd sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ cancels the kick of the opening boost device

* reset gate pull-down
xreset_cascode reset_gate vdd reset_cascode vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_park1 reset_cascode reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_park2 reset_cascode reset_discharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_pull1 reset_cascode reset_discharge reset_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_pull2 reset_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends sampling_network
