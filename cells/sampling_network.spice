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
xflip out bottom flip_hold vdd vss bootstrap_switch $ same cell as the input switch, 148 ohm at ss_hot

* flip phase, hold through two thick stages
* the flip switch opens only after the reset switch has closed, so x joins out while the flip
* switch still holds the capacitor bottom at out.
xflip_delayn flip_hold hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflip_delayp flip_hold hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset switch
* the gate is driven to vdd and then boosted by the capacitor bottom's lift to the lower of
* 0.24 vdd and out less an lvt threshold, about 1.15 vdd in track. a held output low in the range
* or at vss gets no boost, so the gate never rises more than vdd above out or x.
xreset out reset_gate x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=0.725 pd=6.16 ps=0.58 $ two fingers, x on the shared middle diffusion for half the junction leakage

* reset phases
* every device whose terminals meet a logic node is thick oxide, because a node that swings
* rail to rail overshoots at each edge, and at 1.9 V any overshoot is past the thin oxide's limit.
* the switch closes at the fall of hold, while the flip switch still ties the capacitor bottom to
* out, and opens at the fall of track_early. so x joins out before the bottom floats, and the input
* switch then moves x and out together, which keeps every node inside the rails even for an input
* at a rail. the gate is driven to vdd first, and the boost device closes on reset_d and
* track_early while the capacitor bottom is held, the bottom being released on reset_hold some ns
* later. at the fall of track_early the boost device opens first, the gate is pulled down, the
* bottom is clamped so the top returns to its precharge, and only then does the charge device
* refill the top, so no junction of the n-wells on reset_top is forward-biased.

* phase latch, set by hold and cleared by track_early or idle
xlatch_holdn hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_holdp hold_b hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xlatch_setn1 latch track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_setn2 latch idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_setn3 latch latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_setp1 latch_up1 track_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_setp2 latch_up2 idle latch_up1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_setp3 latch latch_b latch_up2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_resetn1 latch_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_resetn2 latch_b latch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_resetp1 latch_b_up hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_resetp2 latch_b latch latch_b_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset_b low from the fall of hold to the fall of track_early
xreset_invertn reset_b track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_armn reset_b latch reset_arm vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset_armholdn reset_arm hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcreset_arm reset_arm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds the stack node when hold_b falls
xreset_invertp reset_b_up track_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xreset_armp reset_b latch reset_b_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xreset_armholdp reset_b hold_b reset_b_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xreset_closen reset_c reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_closep reset_c reset_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset_buffern reset_d reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_bufferp reset_d reset_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ wide: reset_d must be up before track_early rises at ss_cold
xcreset_d reset_d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds reset_d inside the rails when reset_b falls
xreset_lagn reset_e reset_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_lagp reset_e reset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* gate driven to vdd from the fall of reset_b until track_early rises, when the boost device
* closes, and throughout the power-on state. reset_e ends the drive where track_early rises
* without a hold before it.
xreset_earlyn early_b track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_earlyp early_b track_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_pulsepc reset_pulse_up idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset_pulsepa reset_pulse reset_c reset_pulse_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_pulsepb reset_pulse_mid reset_e reset_pulse_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_pulsepd reset_pulse early_b reset_pulse_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_pulsena reset_pulse reset_c reset_pulse_down vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_pulsenb reset_pulse_down reset_e vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_pulsend reset_pulse_down early_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_pulsenc reset_pulse idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-on state
* with hold and track_early both low for much longer than a phase gap (a supply ramp, or a
* controller that has stopped) idle rises, the gate is driven to vdd without a boost and the
* reset switch holds out at x, so out never follows vdd to a rail. every hold or track_early
* empties idle_wait, so the 8 ns gaps of normal running never reach it.
xidle_charge idle_wait vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short enough that idle rises before a 5 us ramp ends at ss_cold, where the thick pfet starts near 1.2 V
xidle_hold idle_wait hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidle_early idle_wait track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcidle idle_wait vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xidle_invertn idle_b idle_wait vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidle_invertp idle_b idle_wait vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xidle_buffern idle idle_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidle_bufferp idle idle_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58

* capacitor bottom held until the boost device has closed
xreset_holdn reset_hold reset_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, so the charge has moved to the gate first
xreset_holdp reset_hold reset_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=3.58 ps=3.58
xcreset_hold reset_hold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* level for the capacitor bottom, 0.24 vdd
* the bottom draws about 0.5 pC at each lift. taken from vdd, that charge never reaches vcm,
* the op-amp's reference, which would still be recovering at the sampling instant.
xreference_up vdd reset_reference vss sky130_fd_pr__res_high_po w=0.35 l=80.6 $ 76k over 24k, 18 uA
xreference_down reset_reference vss vss sky130_fd_pr__res_high_po w=0.35 l=25.4
xcreference1 reset_reference vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF with its pair, the lift sags it by about 0.2 V
xcreference2 reset_reference vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reset boost
* the n-wells of reset_charge, reset_boost and reset_boostup sit on reset_top, which rises above vdd.
xcreset_boost1 reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 1 pF in two units, so the channel moves the floating gate little
xcreset_boost2 reset_top reset_bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcreset_lift reset_bottom vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ holds the pair down when the boost device opens and its channel charge lifts the top
xcreset_divide reset_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ takes the gate's share of that charge
xreset_charge reset_top reset_d vdd reset_top sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_bleed reset_top reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a uA, so the top rests some 60 mV under vdd through reset_charge and the gate drive's kick keeps the capacitor under 1.9 V at ff; no longer, as the drop is lost from the boost at ss_cold. off at the fall of reset_b, before reset_charge turns off, so it never drains the top alone
xreset_bottom reset_bottom reset_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bottom through the charge sharing
xreset_clamp reset_bottom reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops the top back to its precharge once the gate is down
xreset_limit reset_reference out reset_limited vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreset_follow reset_limited reset_gate reset_bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick, its gate sits a boosted vdd above the reference
xreset_boost reset_gate reset_boost_gate reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the gate must reach its level within a few ns of track
xreset_boostup reset_boost_gate reset_gate reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follows the gate, so no phase edge reaches the top
xreset_boostkeep reset_boost_gate reset_d reset_top reset_top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the boost device open while reset_drive lifts the gate
xreset_boostcas reset_boost_gate vdd reset_boost_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps the edge of reset_d off the top
xreset_boostdn reset_boost_stack reset_d reset_boost_arm vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overrides reset_boostup; on reset_d, so reset_charge is off before the boost device closes
xreset_boostarm reset_boost_arm track_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreset_boostoff reset_boost_off track_early vdd reset_top sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens the boost device at the fall of track_early, with charge from vdd
xreset_boostend reset_boost_gate reset_e reset_boost_off reset_top sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lets reset_boostkeep hold the boost gate at the top once reset_e rises
xreset_booststart reset_boost_gate reset_b reset_boost_off reset_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the boost gate at vdd from the fall of reset_b, while the drive lifts the switch gate and reset_e is still high

* reset gate drive
* the n-well of reset_drive sits on reset_top, above the boosted gate.
xreset_drive reset_gate reset_pulse vdd reset_top sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreset_pull reset_gate reset_b reset_pull_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreset_pullen reset_pull_stack idle_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off in the power-on state

.ends sampling_network
