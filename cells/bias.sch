v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} -700 -720 0 0 0.6 0.6 {}
T {reference and block currents} -560 -580 0 0 0.4 0.4 {}
T {pfet reference} 740 -580 0 0 0.4 0.4 {}
T {reset replica sinks} 980 -580 0 0 0.4 0.4 {}
T {replica of the CSA buffered output} 1560 -580 0 0 0.4 0.4 {}
T {shaper baseline} 2660 -580 0 0 0.4 0.4 {}
T {diode for the 10 uA bench
current, L = 2 for matching} -560 140 0 0 0.2 0.2 {}
T {10 uA to the
collecting CSA} -250 140 0 0 0.2 0.2 {}
T {10 uA to the
non-collecting CSA} -50 140 0 0 0.2 0.2 {}
T {10 uA to the
difference amplifier} 150 140 0 0 0.2 0.2 {}
T {10 uA to the shaper} 350 140 0 0 0.2 0.2 {}
T {5 uA to the trigger} 550 140 0 0 0.2 0.2 {}
T {5 uA into the
pfet reference} 840 200 0 0 0.2 0.2 {}
T {diode at 5 uA} 900 -410 0 0 0.2 0.2 {}
T {first reset ratio step, about 1/200} 1100 -410 0 0 0.2 0.2 {}
T {second ratio step, diode,
1/40 to the sinks} 1050 110 0 0 0.2 0.2 {}
T {1 nA} 1240 240 0 0 0.2 0.2 {}
T {1 nA, copy of MNrc} 1440 240 0 0 0.2 0.2 {}
T {MNrc and MNrnc are 1 um wide, because the
0.42 um bin draws 100 nA below 60 mV at ss
and -20 C.} 1060 -100 0 0 0.2 0.2 {}
T {5 uA into the
input replica} 1700 -410 0 0 0.2 0.2 {}
T {5 uA for the follower replica} 1900 -410 0 0 0.2 0.2 {}
T {CSA input device at
equal current density} 1700 390 0 0 0.2 0.2 {}
T {CSA follower at equal current
density, well on source} 1890 20 0 0 0.2 0.2 {}
T {filter, 4 x 250 kOhm with 20 pF, pole near 8 kHz} 1900 -290 0 0 0.2 0.2 {}
T {20 pF} 2490 -100 0 0 0.2 0.2 {}
T {7 equal units of 51 kOhm,
tapped 2 up, 5 uA at 1.8 V} 2800 -400 0 0 0.2 0.2 {}
T {vbl is 2/7 of vdd, so the shaper's headroom
above and below follows the supply.} 2800 -300 0 0 0.2 0.2 {}
T {filter, 4 x 250 kOhm, because the divider
would add noise in the shaping band} 2780 200 0 0 0.2 0.2 {}
T {20 pF} 3390 160 0 0 0.2 0.2 {}
N -700 -500 3300 -500 {lab=vdd}
N -700 500 3300 500 {lab=vss}
N -700 320 -420 320 {lab=ibias}
N -420 400 -420 320 {lab=ibias}
N -420 320 -380 320 {lab=ibias}
N -380 370 -380 320 {lab=ibias}
N -380 320 -220 320 {lab=ibias}
N -220 400 -220 320 {lab=ibias}
N -220 320 -20 320 {lab=ibias}
N -20 400 -20 320 {lab=ibias}
N -20 320 180 320 {lab=ibias}
N 180 400 180 320 {lab=ibias}
N 180 320 380 320 {lab=ibias}
N 380 400 380 320 {lab=ibias}
N 380 320 580 320 {lab=ibias}
N 580 400 580 320 {lab=ibias}
N 580 320 780 320 {lab=ibias}
N 780 400 780 320 {lab=ibias}
N -380 430 -380 500 {lab=vss}
N -380 400 -350 400 {lab=vss}
N -180 370 -180 220 {lab=ib_c}
N -180 220 -140 220 {lab=ib_c}
N -180 430 -180 500 {lab=vss}
N -180 400 -150 400 {lab=vss}
N 20 370 20 220 {lab=ib_nc}
N 20 220 60 220 {lab=ib_nc}
N 20 430 20 500 {lab=vss}
N 20 400 50 400 {lab=vss}
N 220 370 220 220 {lab=ib_diff}
N 220 220 260 220 {lab=ib_diff}
N 220 430 220 500 {lab=vss}
N 220 400 250 400 {lab=vss}
N 420 370 420 220 {lab=ib_sh}
N 420 220 460 220 {lab=ib_sh}
N 420 430 420 500 {lab=vss}
N 420 400 450 400 {lab=vss}
N 620 370 620 220 {lab=ib_cmp}
N 620 220 660 220 {lab=ib_cmp}
N 620 430 620 500 {lab=vss}
N 620 400 650 400 {lab=vss}
N 820 370 820 -370 {lab=pbias}
N 820 430 820 500 {lab=vss}
N 820 400 850 400 {lab=vss}
N 820 -500 820 -430 {lab=vdd}
N 820 -400 850 -400 {lab=vdd}
N 780 -400 780 -320 {lab=pbias}
N 780 -320 820 -320 {lab=pbias}
N 820 -320 980 -320 {lab=pbias}
N 980 -400 980 -320 {lab=pbias}
N 980 -320 1580 -320 {lab=pbias}
N 1580 -400 1580 -320 {lab=pbias}
N 1580 -320 1780 -320 {lab=pbias}
N 1780 -400 1780 -320 {lab=pbias}
N 1020 -500 1020 -430 {lab=vdd}
N 1020 -400 1050 -400 {lab=vdd}
N 1020 -370 1020 370 {lab=nref}
N 1020 430 1020 500 {lab=vss}
N 1020 400 1050 400 {lab=vss}
N 980 400 980 320 {lab=nref}
N 980 320 1020 320 {lab=nref}
N 1020 320 1180 320 {lab=nref}
N 1180 400 1180 320 {lab=nref}
N 1180 320 1380 320 {lab=nref}
N 1380 400 1380 320 {lab=nref}
N 1220 370 1220 220 {lab=irst_c}
N 1220 220 1260 220 {lab=irst_c}
N 1220 430 1220 500 {lab=vss}
N 1220 400 1250 400 {lab=vss}
N 1420 370 1420 220 {lab=irst_nc}
N 1420 220 1460 220 {lab=irst_nc}
N 1420 430 1420 500 {lab=vss}
N 1420 400 1450 400 {lab=vss}
N 1620 -500 1620 -430 {lab=vdd}
N 1620 -400 1650 -400 {lab=vdd}
N 1620 -370 1620 370 {lab=vgs}
N 1620 430 1620 500 {lab=vss}
N 1620 400 1650 400 {lab=vss}
N 1580 400 1560 400 {lab=vgs}
N 1560 400 1560 300 {lab=vgs}
N 1560 300 1620 300 {lab=vgs}
N 1620 0 1780 0 {lab=vgs}
N 1820 -500 1820 -430 {lab=vdd}
N 1820 -400 1850 -400 {lab=vdd}
N 1820 -370 1820 -30 {lab=vfollow}
N 1820 0 1850 0 {lab=vfollow}
N 1850 0 1850 -60 {lab=vfollow}
N 1850 -60 1820 -60 {lab=vfollow}
N 1820 30 1820 500 {lab=vss}
N 1820 -200 1890 -200 {lab=vfollow}
N 1950 -200 2010 -200 {lab=vref1}
N 2070 -200 2130 -200 {lab=vref2}
N 2190 -200 2250 -200 {lab=vref3}
N 2310 -200 2500 -200 {lab=vref}
N 2400 -200 2400 -130 {lab=vref}
N 2400 -70 2400 500 {lab=vss}
N 1920 -180 1920 -140 {lab=vss}
N 2040 -180 2040 -140 {lab=vss}
N 2160 -180 2160 -140 {lab=vss}
N 2280 -180 2280 -140 {lab=vss}
N 2700 -500 2700 -410 {lab=vdd}
N 2700 -350 2700 -310 {lab=bl1}
N 2700 -250 2700 -210 {lab=bl2}
N 2700 -150 2700 -110 {lab=bl3}
N 2700 -50 2700 -10 {lab=bl4}
N 2700 50 2700 90 {lab=blraw}
N 2700 150 2700 190 {lab=bl6}
N 2700 250 2700 500 {lab=vss}
N 2660 -380 2660 500 {lab=vss}
N 2680 -380 2660 -380 {lab=vss}
N 2680 -280 2660 -280 {lab=vss}
N 2680 -180 2660 -180 {lab=vss}
N 2680 -80 2660 -80 {lab=vss}
N 2680 20 2660 20 {lab=vss}
N 2680 120 2660 120 {lab=vss}
N 2680 220 2660 220 {lab=vss}
N 2700 70 2790 70 {lab=blraw}
N 2850 70 2910 70 {lab=vbl1}
N 2970 70 3030 70 {lab=vbl2}
N 3090 70 3150 70 {lab=vbl3}
N 3210 70 3400 70 {lab=vbl}
N 3300 70 3300 140 {lab=vbl}
N 3300 200 3300 500 {lab=vss}
N 2820 90 2820 130 {lab=vss}
N 2940 90 2940 130 {lab=vss}
N 3060 90 3060 130 {lab=vss}
N 3180 90 3180 130 {lab=vss}
C {devices/iopin.sym} -700 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -700 320 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -140 220 0 0 {name=p4 lab=ib_c}
C {devices/opin.sym} 60 220 0 0 {name=p5 lab=ib_nc}
C {devices/opin.sym} 1260 220 0 0 {name=p6 lab=irst_c}
C {devices/opin.sym} 1460 220 0 0 {name=p7 lab=irst_nc}
C {devices/opin.sym} 260 220 0 0 {name=p8 lab=ib_diff}
C {devices/opin.sym} 460 220 0 0 {name=p9 lab=ib_sh}
C {devices/opin.sym} 660 220 0 0 {name=p10 lab=ib_cmp}
C {devices/opin.sym} 2500 -200 0 0 {name=p11 lab=vref}
C {devices/opin.sym} 3400 70 0 0 {name=p12 lab=vbl}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MNref L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -350 400 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MNc L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -150 400 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNnc L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 400 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNdiff L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNsh L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 400 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNcmp L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 400 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNp L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 400 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPref L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -400 0 1 {name=l8 lab=vdd}
C {devices/lab_wire.sym} 920 -320 0 0 {name=l9 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPvin L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -400 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPfs L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -400 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPna L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNvin L=1.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 400 0 1 {name=l13 lab=vss}
C {devices/lab_wire.sym} 1720 0 0 0 {name=l14 lab=vgs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPf L=0.8 W=168 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_wire.sym} 1820 -120 0 0 {name=l15 lab=vfollow}
C {sky130_fd_pr/res_high_po.sym} 1920 -200 3 0 {name=RFref1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -140 1 0 {name=l16 lab=vss}
C {devices/lab_wire.sym} 1990 -200 0 0 {name=l17 lab=vref1}
C {sky130_fd_pr/res_high_po.sym} 2040 -200 3 0 {name=RFref2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 -140 1 0 {name=l18 lab=vss}
C {devices/lab_wire.sym} 2110 -200 0 0 {name=l19 lab=vref2}
C {sky130_fd_pr/res_high_po.sym} 2160 -200 3 0 {name=RFref3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -140 1 0 {name=l20 lab=vss}
C {devices/lab_wire.sym} 2230 -200 0 0 {name=l21 lab=vref3}
C {sky130_fd_pr/res_high_po.sym} 2280 -200 3 0 {name=RFref4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -140 1 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -100 0 0 {name=CFref W=30 L=30 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2700 -380 0 0 {name=RBL1 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2700 -330 0 0 {name=l23 lab=bl1}
C {sky130_fd_pr/res_high_po.sym} 2700 -280 0 0 {name=RBL2 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2700 -230 0 0 {name=l24 lab=bl2}
C {sky130_fd_pr/res_high_po.sym} 2700 -180 0 0 {name=RBL3 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2700 -130 0 0 {name=l25 lab=bl3}
C {sky130_fd_pr/res_high_po.sym} 2700 -80 0 0 {name=RBL4 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2700 -30 0 0 {name=l26 lab=bl4}
C {sky130_fd_pr/res_high_po.sym} 2700 20 0 0 {name=RBL5 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2760 70 0 0 {name=l27 lab=blraw}
C {sky130_fd_pr/res_high_po.sym} 2700 120 0 0 {name=RBL6 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} 2700 170 0 0 {name=l28 lab=bl6}
C {sky130_fd_pr/res_high_po.sym} 2700 220 0 0 {name=RBL7 W=1 L=156 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2820 70 3 0 {name=RFbl1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 130 1 0 {name=l29 lab=vss}
C {devices/lab_wire.sym} 2890 70 0 0 {name=l30 lab=vbl1}
C {sky130_fd_pr/res_high_po.sym} 2940 70 3 0 {name=RFbl2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 130 1 0 {name=l31 lab=vss}
C {devices/lab_wire.sym} 3010 70 0 0 {name=l32 lab=vbl2}
C {sky130_fd_pr/res_high_po.sym} 3060 70 3 0 {name=RFbl3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3060 130 1 0 {name=l33 lab=vss}
C {devices/lab_wire.sym} 3130 70 0 0 {name=l34 lab=vbl3}
C {sky130_fd_pr/res_high_po.sym} 3180 70 3 0 {name=RFbl4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 130 1 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 170 0 0 {name=CFbl W=30 L=30 MF=11 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNna L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 400 0 1 {name=l36 lab=vss}
C {devices/lab_wire.sym} 1120 320 0 0 {name=l37 lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNrc L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1250 400 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNrnc L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1450 400 0 1 {name=l39 lab=vss}
