* a MIM unit whose plates have no parasitic capacitor between them
.subckt fringe_missing a b vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
C0 a vss 8e-15
C1 b vss 8e-15
.ends
