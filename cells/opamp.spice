.subckt opamp inn inp out iref vdd vss
xbias iref nbias ncas pbias pcas ab_n vdd vss bias_network
xin inn inp fold_a fold_b nbias pbias vdd vss input_stage
xout fold_a fold_b out pcas ncas nbias ab_n vdd vss output_stage
.ends
