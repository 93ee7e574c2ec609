bias network supply current with 10 uA into iref

vsup vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 10meg
xdut iref nbias ncas pbias pcas ab_n vdd 0 bias_network

.control
op
let branches = -i(vsup) * 1e6
echo "supply_ua = $&branches"
print v(nbias) v(pbias) v(pcas) v(ncas) v(ab_n) v(iref)
.endc
.end
