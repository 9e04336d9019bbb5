* two plate pairs, a dummy and a device, written by hand in the form of a Magic extraction
.subckt fringe_pair a b x vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
X1 b a sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
X2 x vss sky130_fd_pr__cap_mim_m3_1 l=10
+ w=5
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
X4 a x vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
C0 a b 8f
C1 b a 4.2e-15
C2 x vss 2.0e-14
C3 a x 3e-15
.ends
