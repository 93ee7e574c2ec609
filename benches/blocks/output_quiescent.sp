output stage quiescent current, op-amp as a follower at 0.9 V
.include cells/input_stage.spice
.include cells/bias_network.spice

vsup vdd 0 {vdd}
vsup_out vdd_out 0 {vdd}
vcm inp 0 0.9
iref 0 iref 10u
rref iref 0 10meg

* the output stage has its own supply source, whose current is the output pfet's plus about 1 uA of comparator
xbias iref nbias ncas pbias pcas ab_n vdd 0 bias_network
xin out inp fold_a fold_b nbias pbias vdd 0 input_stage
xdut fold_a fold_b out pcas ncas nbias ab_n vdd_out 0 output_stage
cl out 0 2p

.control
tran 10n 10u
meas tran iq avg i(vsup_out) from=8u to=10u
meas tran vout avg v(out) from=8u to=10u
let iq_ua = -iq * 1e6
echo "iq_ua = $&iq_ua"
print vout
.endc
.end
