* two_units, extracted by Magic
.subckt two_units top bottom other vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 bottom top sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 other vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X3 vss other bottom vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 bottom top 1.2e-13
Cw1 top bottom 2.0e-15
Cw2 other vss 6.0e-15
Cw3 bottom vss 3.0e-14
.ends two_units
