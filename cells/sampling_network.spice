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
* the gate is driven to vdd and then boosted to about 1.2 vdd, 2.2 V at ff and 1.9 V, so it
* stays within 1.9 V of out when the switch closes onto a held output at the bottom of the range
xreset out reset_gate x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=0.725 pd=6.16 ps=0.58 $ two fingers, x on the shared middle diffusion for half the junction leakage

* reset phases
* every device whose terminals meet a logic node is thick oxide, because a node that swings
* rail to rail overshoots at each edge, and at 1.9 V any overshoot is past the thin oxide's limit.
* when track_early rises the gate is driven to vdd, the boost device closes on reset_d while
* the capacitor bottom is held, and the bottom is released on reset_hold some ns later. when it
* falls the gate pull-down opens the boost device through reset_boostup, and the charge device
* refills the top from below vdd, so the capacitor never holds more than vdd.
xreset_invertn reset_b track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_invertp reset_b track_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_buffern reset_d reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreset_bufferp reset_d reset_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.38 ps=4.38
xreset_lagn reset_e reset_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_lagp reset_e reset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58

* gate driven to vdd from the rise of track_early until reset_e falls
* the switch then conducts before the boost is ready, so x stays near vcm while the input switch
* moves the capacitor bottom at the start of track.
xreset_pulsepa reset_pulse track_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xreset_pulsepb reset_pulse reset_e vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xreset_pulsena reset_pulse track_early reset_pulse_down vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xreset_pulsenb reset_pulse_down reset_e vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58

* capacitor bottom held until the boost device has closed
xreset_holdn reset_hold reset_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, so the charge has moved to the gate first
xreset_holdp reset_hold reset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xcreset_hold reset_hold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* level for the capacitor bottom, a quarter of vdd
* the bottom draws about 0.5 pC at each lift. taken from vdd, that charge never reaches vcm,
* the op-amp's reference, which would still be recovering at the sampling instant.
xreference_up vdd reset_reference vss sky130_fd_pr__res_high_po w=0.35 l=79.5 $ 75k over 25k, 19 uA
xreference_down reset_reference vss vss sky130_fd_pr__res_high_po w=0.35 l=26.5
xcreference1 reset_reference vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF with its pair, the lift sags it by about 0.2 V
xcreference2 reset_reference vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset boost
* the n-wells of reset_charge, reset_boost and reset_boostup sit on reset_top, which rises above vdd.
xcreset_boost1 reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 1 pF in two units, so the channel moves the floating gate little
xcreset_boost2 reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcreset_divide reset_gate vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ with the gate wiring, a 0.84 boost ratio
xreset_charge reset_top reset_d vdd reset_top sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_bleed reset_top reset_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA, so the top rests some 60 mV under vdd through reset_charge
xreset_bottom reset_bottom reset_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bottom through the charge sharing
xreset_follow reset_reference reset_gate reset_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_boost reset_gate reset_boost_gate reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the gate must reach its level within a few ns of track
xreset_boostup reset_boost_gate reset_gate reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follows the gate, so no phase edge reaches the top
xreset_boostkeep reset_boost_gate reset_d reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the boost device open while reset_drive lifts the gate
xreset_boostcas reset_boost_gate vdd reset_boost_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps the edge of reset_d off the top
xreset_boostdn reset_boost_stack reset_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overrides reset_boostup

* reset gate drive
* the n-well of reset_drive sits on reset_top, above the boosted gate.
xreset_drive reset_gate reset_pulse vdd reset_top sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreset_pull reset_gate reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sampling_network
