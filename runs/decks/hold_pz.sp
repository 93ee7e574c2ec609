hold_pz: poles and zeros of the op-amp closed around an equivalent hold network, out at 0.9 V
vsup vdd 0 {vdd}
iref_src 0 iref 10u
rref iref 0 10meg
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 1

* the op-amp leaves, cs as the drawn 2.1 pF and the flip switch as 124 ohm, the adc capacitor on out
xbias iref nbias ncas pbias pcas ab_n vdd 0 bias_network
xin x vcm fold_a fold_b nbias pbias vdd 0 input_stage
xout fold_a fold_b out pcas ncas nbias ab_n vdd 0 output_stage
rflip out bottom 124
cs bottom x 2.1p
rdc out x 1g
cadc out 0 2p

.control
op
echo "out = $&v(out)"
pz vcm 0 out 0 vol pz
print all > hold_pz.txt
.endc
.end
