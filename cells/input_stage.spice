.subckt input_stage inn inp fold_a fold_b nbias pbias vdd vss

* tail, 70 uA from the 10 uA reference
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=91 l=1 ad=26.39 as=26.39 pd=182.58 ps=182.58

* input pair, 35 uA each
* l = 1 and 90 um2 of gate each for flicker noise and offset
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58

* drain resistors
* they lift the in-phase gain at the pair drains near 2, so c_nm gives a negative capacitance
xrd1 fold_a d1 vss sky130_fd_pr__res_high_po_0p35 l=6.4
xrd2 fold_b d2 vss sky130_fd_pr__res_high_po_0p35 l=6.4

* negative miller capacitors, cross-coupled
xcnm1 inn d2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcnm2 inp d1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* folding sources, 80 uA each: the whole tail plus a 10 uA branch, so a fold node survives a fully switched pair
* strong inversion keeps their gm under gm1 for noise
xmf1 fold_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=91 l=1 ad=26.39 as=26.39 pd=182.58 ps=182.58
xmf2 fold_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=91 l=1 ad=26.39 as=26.39 pd=182.58 ps=182.58

.ends
