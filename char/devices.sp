* rietrackhold device look-up, nfet_01v8 and pfet_01v8 at W = 10 um

.param len=0.5

xprobe vprobe 0 probe
vprobe vprobe 0 1

xn dn gn 0 0 sky130_fd_pr__nfet_01v8 l={len} w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdn dn 0 {vdd/2}
vgn gn 0 0.9

xp dp gp 0 0 sky130_fd_pr__pfet_01v8 l={len} w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdp dp 0 {-vdd/2}
vgp gp 0 -0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweeps per length
* the save list must follow each reset, else every row repeats the last point
foreach length 0.15 0.18 0.25 0.5 1 2
  alterparam len = $length
  reset
  save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds]
  save @m.xn.msky130_fd_pr__nfet_01v8[vth] @m.xn.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds]
  save @m.xp.msky130_fd_pr__pfet_01v8[vth] @m.xp.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.msky130_fd_pr__pfet_01v8[cgg]

  dc vgn 0 1.8 5m
  wrdata nfet_l{$length}.dat @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[vth] @m.xn.msky130_fd_pr__nfet_01v8[vdsat] @m.xn.msky130_fd_pr__nfet_01v8[cgg]

  dc vgp 0 -1.8 -5m
  wrdata pfet_l{$length}.dat @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[vth] @m.xp.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
end

* threshold at 0.9 V, L = 0.5 um
alterparam len = 0.5
reset
alter vdn dc = 0.9
alter vgn dc = 0.9
alter vdp dc = -0.9
alter vgp dc = -0.9
op
let vth_n = abs(@m.xn.msky130_fd_pr__nfet_01v8[vth])
let vth_p = abs(@m.xp.msky130_fd_pr__pfet_01v8[vth])
echo "vth_n_l05 = $&vth_n"
echo "vth_p_l05 = $&vth_p"
.endc

.end
