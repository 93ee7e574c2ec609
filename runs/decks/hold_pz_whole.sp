hold_pz_whole: poles and zeros of the whole hold configuration at the operating point of loop_hold
.include benches/fixture/leaves.spice
vsup vdd 0 {vdd}
vsig sig 0 0.9
vhold ph_hold 0 pwl(0 0 280n 0 281n 0 290n 0 291n {vdd})
vtrack ph_track 0 pwl(0 0 10n 0 11n {vdd} 280n {vdd} 281n 0)
vearly ph_early 0 pwl(0 0 10n 0 11n {vdd} 280n {vdd} 281n 0)
vlevel out level_x dc 0
rlevel level_x x 1g noisy=0
vaid_flip aid_flip 0 dc {0.9 + 0.94*vdd}
raid_flip aid_flip xsample.xflip.gate 10meg noisy=0
vprobe amp_out out dc 0

.control
tran 0.5n 600n 0 1n
alter @vhold[pwl] = [ 0 $&v(vdd) 1 $&v(vdd) ]
alter @vtrack[pwl] = [ 0 0 1 0 ]
alter @vearly[pwl] = [ 0 0 1 0 ]
op
pz vcm 0 out 0 vol pz
print all > hold_pz.txt
.endc
.end
