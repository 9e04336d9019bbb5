* two MIM units whose plates hold less parasitic capacitance than their fringe
.subckt fringe_short a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
X1 a b sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
C0 a b 1.1e-14
.ends
