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
* the gate rises to about 0.77 (vdd + vcm), at most 2.2 V at 1.9 V, so it stays within 1.9 V of
* out at 0.4 V when the switch closes onto a held output at the bottom of the range
xreset x reset_gate out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wider for the lower gate, small for its injected charge

* reset phases
* every device whose terminals meet a logic node is thick oxide, because a node that swings
* rail to rail overshoots at each edge, and at 1.9 V any overshoot is past the thin oxide's limit.
* reset_d and reset_dd follow track_early. when it rises the boost device closes while the
* capacitor bottom is held, and the bottom is released only once the charge has reached the gate.
* when it falls the gate pull-down opens the boost device through reset_boostup, and the charge
* device refills the top from below vdd, so the capacitor never holds more than vdd.
xreset_invertn reset_b track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_invertp reset_b track_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_buffern reset_d reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreset_bufferp reset_d reset_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.38 ps=4.38
xreset_delay1n reset_delay1 reset_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, with its capacitor about 0.5 ns
xreset_delay1p reset_delay1 reset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.36 ps=3.36
xcreset_delay1 reset_delay1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xreset_sharp1n reset_dd reset_delay1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreset_sharp1p reset_dd reset_delay1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.38 ps=4.38

* boost device closed while reset_d and reset_dd are high
xreset_nand1pa reset_nand1 reset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xreset_nand1pb reset_nand1 reset_dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xreset_nand1na reset_nand1 reset_d reset_nand1_down vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_nand1nb reset_nand1_down reset_dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_andn reset_close reset_nand1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreset_andp reset_close reset_nand1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.38 ps=4.38

* capacitor bottom held until the boost device has closed
xreset_holdn reset_hold reset_close vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, so the charge has moved to the gate first
xreset_holdp reset_hold reset_close vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xcreset_hold reset_hold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* private vcm copy for the reset boost
* the boost capacitor bottom is lifted to this node and not to out, so the charge it draws at
* each edge never reaches the op-amp loop while x is being sampled.
xreference vcm reset_reference vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 47k, 50 ns with creference
xcreference reset_reference vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* reset boost
* the n-wells of reset_charge, reset_boost and reset_boostup sit on reset_top, which rises above vdd.
xcreset_boost1 reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 1 pF in two units, so the switch channel moves the floating gate little
xcreset_boost2 reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcreset_divide reset_gate vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ with the gate wiring, about 0.84 of vdd + vcm on the gate
xreset_charge reset_top reset_gate vdd reset_top sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ opens as the gate rises, while the boost device joins it to the top
xreset_bleed reset_top reset_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, so the top rests some 20 mV under vdd through reset_charge
xreset_bottom reset_bottom reset_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bottom through the charge sharing
xreset_follow reset_reference reset_gate reset_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_boost reset_gate reset_boost_gate reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_boostup reset_boost_gate reset_gate reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follows the gate, so no phase edge reaches the top
xreset_boostcas reset_boost_gate vdd reset_boost_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the edge of reset_close off the top, and small for its channel charge
xreset_boostdn reset_boost_stack reset_close vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overrides reset_boostup

* reset gate pull-down
xreset_pull reset_gate reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sampling_network
