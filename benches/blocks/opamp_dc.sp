op-amp operating point as a follower
.include cells/opamp.spice
vsup vdd 0 {vdd}
vcm inp 0 0.9
iref 0 iref 10u
rref iref 0 10meg
xop out inp out iref vdd 0 opamp
cl out 0 2p
.control
op
print v(out) v(xop.ab_n) v(xop.nbias) v(xop.pbias) v(xop.pcas) v(xop.ncas)
print v(xop.fold_a) v(xop.fold_b) v(xop.xin.d1) v(xop.xin.d2) v(xop.xin.tail)
print v(xop.xout.gp) v(xop.xout.gn) v(xop.xout.ba) v(xop.xout.ma) v(xop.xout.mb) v(xop.xout.s)
print @m.xop.xout.xmp.msky130_fd_pr__pfet_01v8[id] @m.xop.xout.xmn.msky130_fd_pr__nfet_01v8[id]
print @m.xop.xin.xm1.msky130_fd_pr__nfet_01v8[id] @m.xop.xin.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xop.xin.xmf1.msky130_fd_pr__pfet_01v8[id] @m.xop.xin.xmf1.msky130_fd_pr__pfet_01v8[gm]
print @m.xop.xout.xmab.msky130_fd_pr__nfet_01v8[id] @m.xop.xout.xmx.msky130_fd_pr__nfet_01v8[id] @m.xop.xout.xmps.msky130_fd_pr__pfet_01v8[id]
print @m.xop.xout.xmp.msky130_fd_pr__pfet_01v8[gm] @m.xop.xout.xmn.msky130_fd_pr__nfet_01v8[gm]
print i(vsup)
echo "vout = $&v(out)"
.endc
.end
