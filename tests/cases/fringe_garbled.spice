* a MIM unit cut short before its size
.subckt fringe_garbled a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=7.5
C0 a b 1e-14
.ends
