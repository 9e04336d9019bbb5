* csa_pair, extracted by Magic
.subckt csa_pair vdd vss in_c in_nc tp ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc
X0 fold_c in_c vss vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=10 ad=87 as=104.4 pd=1260.58 ps=1512.7
X1 vss in_c fold_c vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=10 ad=104.4 as=87 pd=1512.7 ps=1260.58
X2 fold_c in_c vss vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=10 ad=87 as=104.4 pd=1260.58 ps=1512.7
X3 vss in_c fold_c vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=10 ad=104.4 as=87 pd=1512.7 ps=1260.58
X4 vo_c xcasc_c_pcas fold_c vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=3 nf=6 ad=21.75 as=29 pd=51.16 ps=68.2
X5 vo_c xcasc_c_ncas xcasc_c_nmid vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=20.58 ps=31.5
X6 xcasc_c_nmid xcasc_c_nbs vss vss sky130_fd_pr__nfet_01v8 w=80 l=6 nf=8 ad=11.6 as=13.05 pd=43.16 ps=48.74
X7 vo_c vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X8 in_c vo_c sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X9 in_c vo_c sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X10 in_c vo_c sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X11 in_c vo_c sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X12 vo_c irst_c in_c vo_c sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
X13 irst_c irst_c vo_c vo_c sky130_fd_pr__pfet_01v8_lvt w=10 l=16 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.48
X14 vo_c irst_c irst_c vo_c sky130_fd_pr__pfet_01v8_lvt w=10 l=16 nf=5 ad=1.74 as=1.45 pd=15.48 ps=12.9
X15 in_c vo_c vo_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X16 vss vo_c out_c out_c sky130_fd_pr__pfet_01v8_lvt w=2400 l=0.8 nf=48 ad=348 as=355.25 pd=2520.6 ps=2573.22
X17 in_c xtest_c_tpn sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X18 tp ten_c xtest_c_tpn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X19 vss vss sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X20 vss in_nc fold_nc vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=10 ad=104.4 as=87 pd=1512.7 ps=1260.58
X21 fold_nc in_nc vss vss sky130_fd_pr__nfet_01v8 w=600 l=1.5 nf=10 ad=87 as=104.4 pd=1260.58 ps=1512.7
X22 vo_nc xcasc_nc_pcas fold_nc vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=3 nf=6 ad=21.75 as=29 pd=51.16 ps=68.2
X23 in_nc vo_nc sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X24 in_nc vo_nc sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X25 in_nc vo_nc sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X26 in_nc vo_nc sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
X27 in_nc irst_nc vo_nc vo_nc sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
X28 irst_nc irst_nc vo_nc vo_nc sky130_fd_pr__pfet_01v8_lvt w=20 l=16 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38
X29 vo_nc vo_nc in_nc vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X30 vss vo_nc out_nc out_nc sky130_fd_pr__pfet_01v8_lvt w=2400 l=0.8 nf=48 ad=348 as=355.25 pd=2520.6 ps=2573.22
X31 vo_nc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cw0 fold_c vo_c 3.1e-15
Cw1 in_c vo_c 4.2e-16
Cw2 in_c in_nc 2e-17
Cw3 in_nc vo_c 1.1e-17
Cw4 irst_c vo_c 6.3e-17
Cw5 net_7_5_3_2 vo_c 2.4e-17
Cw6 vo_c vss 8.8e-15
Cw7 in_c vo_nc 9e-18
Cw8 in_nc vo_nc 3.9e-16
Cw9 irst_nc vo_nc 5.8e-17
Cw10 fold_nc vo_nc 3e-15
Rfloat0 net_7_5_3_2 0 1e15
.ends csa_pair
