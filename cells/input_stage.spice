.subckt input_stage inn inp fold_a fold_b nbias pbias vdd vss

* tail, 60 uA from the 10 uA reference
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=78 l=1 ad=22.62 as=22.62 pd=156.58 ps=156.58

* input pair, 30 uA each
* l = 1 and 60 um2 of gate each for flicker noise and offset
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* drain resistors
* they lift the in-phase gain at the pair drains near 2, so c_nm gives a negative capacitance
xrd1 fold_a d1 vss sky130_fd_pr__res_high_po_0p35 l=6.4
xrd2 fold_b d2 vss sky130_fd_pr__res_high_po_0p35 l=6.4

* negative miller capacitors, cross-coupled
xcnm1 inn d2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcnm2 inp d1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* folding sources, 70 uA each: the whole tail plus a 10 uA branch, so a fold node survives a fully switched pair
* strong inversion keeps their gm under gm1 for noise
xmf1 fold_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=58 l=1 ad=16.82 as=16.82 pd=116.58 ps=116.58
xmf2 fold_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=58 l=1 ad=16.82 as=16.82 pd=116.58 ps=116.58

* estimated wire loads
cw1 tail vss 10f
cw2 fold_a vss 10f
cw3 fold_b vss 10f
cw4 d1 vss 5f
cw5 d2 vss 5f
.ends
