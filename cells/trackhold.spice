.subckt trackhold vin vcm iref track track_early hold out vdd vss
xinput vin bottom track vdd vss bootstrap_switch
xsample bottom x out vcm track_early hold vdd vss sampling_network
xamp x vcm out iref vdd vss opamp
.ends
