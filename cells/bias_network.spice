.subckt bias_network iref nbias ncas pbias pcas ab_n vdd vss

* class-ab reference stack, fed by iref
* mab_r replicates the floating control at a third of its width, mn_r the output nfet at a tenth
xmab_r iref iref nbias vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ab_n filter
* the reference stack's noise would reach the output nfet gate, so a 0.8 MHz rc comes between
xr_ab iref ab_n vss sky130_fd_pr__res_high_po_0p35 l=92
xc_ab ab_n vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xmn_r nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pbias branch, 10 uA
xmsink_p pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_r pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38

* pcas branch, 10 uA
* the resistor drop stands for the folding source's vds, so the cascode keeps it saturated
xr_pc vdd pc_top vss sky130_fd_pr__res_high_po_0p35 l=28
xmpc_r pcas pcas pc_top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsink_pc pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ncas branch, 10 uA
* the resistor drop sets the summing mirror's vds
xmsrc_nc ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
xmnc_r ncas ncas nc_bot vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr_nc nc_bot vss vss sky130_fd_pr__res_high_po_0p35 l=38

* bias decoupling
* the sinks' noise would reach both fold nodes, and the summing mirror cancels it only in band
xcd_nb nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcd_pb vdd pbias sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcd_pc vdd pcas sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcd_nc ncas vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* estimated wire loads
cw1 nbias vss 5f
cw2 pbias vss 5f
cw3 pcas vss 5f
cw4 ncas vss 5f
cw5 ab_n vss 5f
.ends
