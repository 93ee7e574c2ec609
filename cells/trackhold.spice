.subckt trackhold vin vcm iref track track_early hold out vdd vss
xinput vin bottom track vdd vss bootstrap_switch
xsample bottom x out vcm track_early hold vdd vss sampling_network
xbias iref nbias ncas pbias pcas ab_n vdd vss bias_network
xin x vcm fold_a fold_b nbias pbias vdd vss input_stage
xout fold_a fold_b out pcas ncas nbias ab_n vdd vss output_stage
.ends
