input stage tail current from a copy of the bias

vsup vdd 0 {vdd}
vsink vss 0 0

* nbias and pbias diodes as in bias_network, fed by ideal 10 uA
vbias vdd_bias 0 {vdd}
iref vdd_bias nbias 10u
xmn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp pbias pbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10.2 l=1 ad=2.96 as=2.96 pd=20.98 ps=20.98
isink pbias 0 10u

* both inputs at vcm, fold nodes held where the folded cascodes keep them
vinn inn 0 0.9
vinp inp 0 0.9
vfa fold_a 0 {vdd - 0.25}
vfb fold_b 0 {vdd - 0.25}
xdut inn inp fold_a fold_b nbias pbias vdd vss input_stage

.control
op
let tail = i(vsink) * 1e6
echo "tail_ua = $&tail"
.endc
.end
