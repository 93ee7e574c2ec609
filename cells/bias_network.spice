.subckt bias_network iref nbias ncas pbias pcas ab_n vdd vss

* class-ab reference stack, fed by iref
* mab_r replicates the floating control at a quarter of its width, mn_r the output nfet at a fifteenth
xmab_r iref iref nbias vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ab_n filter
* the reference stack's noise would reach the output nfet gate, so a 0.8 MHz rc comes between
xr_ab1 iref ab_1 vss sky130_fd_pr__res_high_po_0p35 l=23
xr_ab2 ab_1 ab_2 vss sky130_fd_pr__res_high_po_0p35 l=23
xr_ab3 ab_2 ab_3 vss sky130_fd_pr__res_high_po_0p35 l=23
xr_ab4 ab_3 ab_n vss sky130_fd_pr__res_high_po_0p35 l=23
xc_ab1 ab_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_ab2 ab_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_ab3 ab_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_ab4 ab_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xmn_r nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pbias branch, 10 uA
xmsink_p pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_r pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98

* pcas branch, 10 uA
* the resistor drop stands for the folding source's vds, so the cascode keeps it saturated.
* the diode's well is on its source, as the folded cascodes' wells are, so it keeps replicating them
xr_pc1 vdd pc_mid vss sky130_fd_pr__res_high_po_0p35 l=12.75
xr_pc2 pc_mid pc_top vss sky130_fd_pr__res_high_po_0p35 l=12.75
xmpc_r pc_raw pc_raw pc_top pc_top sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsink_pc pc_raw nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pcas low-pass, 10 uA replica branch
* pc_raw follows vdd through the resistor drop, so pcas reaches it only through a pass pair into its 4 pF to vss
xmsink_lp pc_raw nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsrc_lp pc_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98
* wide and short, so the replica runs near threshold and sets the pass pair just above it at every corner
xmlp_r pc_gate pc_gate pc_raw vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* long and narrow: at the replica's vgs and body bias the pair gives 9 to 21 megohm over the corners,
* which sets the corner with the 4 pF between 2 and 4 khz. no dc current flows through it
xmpc_lp1 pcas pc_gate pc_lp vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpc_lp2 pc_lp pc_gate pc_raw vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ncas branch, 10 uA
* the resistor drop sets the summing mirror's vds
xmsrc_nc ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98
xmnc_r ncas ncas nc_bot vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr_nc1 nc_bot nc_mid vss sky130_fd_pr__res_high_po_0p35 l=19
xr_nc2 nc_mid vss vss sky130_fd_pr__res_high_po_0p35 l=19

* bias decoupling
* the sinks' noise would reach both fold nodes, and the summing mirror cancels it only in band.
* pcas and ncas get 4 pF each, because the cascode gates kick them at every hold step and
* their slow recovery showed as a tail in the step response. pcas is decoupled to vss, where
* the 4 pF also closes the low-pass from pc_raw
xcd_nb nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcd_pb1 vdd pbias sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd_pb2 vdd pbias sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd_pb3 vdd pbias sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd_pb4 vdd pbias sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcd_pc1 pcas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_pc2 pcas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_pc3 pcas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_pc4 pcas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_nc1 ncas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_nc2 ncas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_nc3 ncas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xcd_nc4 ncas vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

.ends
