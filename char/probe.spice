.subckt probe a vss
r1 a vss 10k
.ends
