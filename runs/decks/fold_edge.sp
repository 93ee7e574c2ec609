fold_edge: fold nodes and output device currents through the hold edge, full-scale steps both ways
.include cells/trackhold.spice
vsup vdd 0 {vdd}
.include benches/fixture/trackhold.spice
.include benches/fixture/clocks.spice

* vin alternates between 1.4 V and 0.4 V from one sample to the next
vsig sig 0 pulse(0.4 1.4 600n 1n 1n 499n 1000n)

.save v(out) v(xdut.fold_a) v(xdut.fold_b)
.save @m.xdut.xout.xmp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xmc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xout.xmc2.msky130_fd_pr__pfet_01v8[id]

.control
tran 0.5n 3.2u 0 0.5n
let mp = @m.xdut.xout.xmp.msky130_fd_pr__pfet_01v8[id] * 1e6
let mn = @m.xdut.xout.xmn.msky130_fd_pr__nfet_01v8[id] * 1e6
let branch_a = @m.xdut.xout.xmc1.msky130_fd_pr__pfet_01v8[id] * 1e6
let branch_b = @m.xdut.xout.xmc2.msky130_fd_pr__pfet_01v8[id] * 1e6
meas tran fold_a_min_v min v(xdut.fold_a) from=1u to=3.2u
meas tran fold_b_min_v min v(xdut.fold_b) from=1u to=3.2u
meas tran fold_a_max_v max v(xdut.fold_a) from=1u to=3.2u
meas tran fold_b_max_v max v(xdut.fold_b) from=1u to=3.2u
meas tran branch_a_min_ua min branch_a from=1u to=3.2u
meas tran branch_b_min_ua min branch_b from=1u to=3.2u
meas tran pfet_min_ua min mp from=1u to=3.2u
meas tran nfet_min_ua min mn from=1u to=3.2u
meas tran pfet_min_up_hold_ua min mp from=1u to=1.245u
meas tran pfet_min_down_hold_ua min mp from=1.5u to=1.745u
meas tran nfet_min_up_hold_ua min mn from=1u to=1.245u
meas tran nfet_min_down_hold_ua min mn from=1.5u to=1.745u
meas tran pfet_max_ua max mp from=1u to=3.2u
meas tran nfet_max_ua max mn from=1u to=3.2u
wrdata fold_edge.dat v(out) v(xdut.fold_a) v(xdut.fold_b) mp mn
.endc
.end
