.subckt output_stage fold_a fold_b out pcas ncas nbias ab_n vdd vss

* folded cascodes, 45 uA each at rest
* wells tied to their sources, because with wells on vdd the body effect carried the supply onto the fold nodes
xmc1 ba pcas fold_a fold_a sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmc2 gp pcas fold_b fold_b sky130_fd_pr__pfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* summing mirror, low-voltage cascode
* 3 kohm degeneration halves the mirror's noise current
xmmc1 ba ncas ma vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmm1 ma ba sa vss sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrm1 sa vss vss sky130_fd_pr__res_high_po_1p41 l=10.7
xmmc2 gn ncas mb vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmm2 mb ba sb vss sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrm2 sb vss vss sky130_fd_pr__res_high_po_1p41 l=10.7

* floating class-ab control, nfet half
* ab_n holds two nfet drops, so the output nfet rests near fifteen times the 10 uA replica
xmab gp ab_n gn vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* output pfet minimum current
* a 1/27 copy of the output pfet is compared with a 0.6 uA sink; when it loses, s falls, s_b rises and
* the floating nfet xmx passes current from gp to gn, so gn takes the drive instead of gp rising further
xmps s gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmmin s nbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.217 as=0.217 pd=2.08 ps=2.08
xminvp s_b s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xminvn s_b s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmx gp s_b gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output devices, about 140 uA quiescent
* the pfet is short and wide for the lowest threshold at ss and -40 C; below 0.16 um its gate rises
* past the folded cascode at ff, 1.7 V and 105 C
xmp out gp vdd vdd sky130_fd_pr__pfet_01v8 w=550 l=0.16 ad=159.5 as=159.5 pd=1100.58 ps=1100.58
xmn out gn vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58

* miller capacitors, 5 pF each as four 25 um units, bottom plates on out
* no nulling resistors: their contact heads added 50 uV of output noise, and the zero at gm2/cm lies past 80 MHz
xcm1a gp out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm1b gp out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm1c gp out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm1d gp out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm2a gn out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm2b gn out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm2c gn out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm2d gn out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends
