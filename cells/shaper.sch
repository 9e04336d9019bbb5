v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CR-RC2 shaper} -500 -800 0 0 0.6 0.6 {}
T {bias reference} -340 -680 0 0 0.4 0.4 {}
T {stage 1, CR into o1} 0 -680 0 0 0.4 0.4 {}
T {stage 2, MFB low-pass into out} 960 -680 0 0 0.4 0.4 {}
T {10/1, ib pin 0.45 V at ss_cold} -200 -510 0 0 0.2 0.2 {}
T {6 pF, less Rf1 noise at the CSA input} -330 -40 0 0 0.2 0.2 {}
T {167k, 1 us with Cf1} 110 -370 0 0 0.2 0.2 {}
T {equal to Cin, o1 stays above 0.2 V} 110 -250 0 0 0.2 0.2 {}
T {3 fingers, 30 uA} 500 -510 0 0 0.2 0.2 {}
T {4 fingers, 40 uA} 940 -510 0 0 0.2 0.2 {}
T {lvt pair for the 0.45 V input} 340 -70 0 0 0.2 0.2 {}
T {body on vdd, drain headroom at ff_hot} 600 -50 0 0 0.2 0.2 {}
T {2 pF Miller} 600 40 0 0 0.2 0.2 {}
T {4.3k, zero above
1/gm of Mdrive1} 720 190 0 0 0.2 0.2 {}
T {32/8 load against 1/f noise} 100 330 0 0 0.2 0.2 {}
T {28/2 matches the load
Vgs at 40 uA} 940 330 0 0 0.2 0.2 {}
T {gain trim, about -0.7 %
gain per % of L} 870 100 0 0 0.2 0.2 {}
T {1M, 1 us with C2} 1200 -395 0 0 0.2 0.2 {}
T {R2/(K2+1), least C1/C2} 1180 100 0 0 0.2 0.2 {}
T {16 pF = (K2+1) C2} 1190 160 0 0 0.2 0.2 {}
T {C1 returns to vss. On vbl its signal
current moved the high-impedance
baseline by 3% of the pulse.} 1100 250 0 0 0.2 0.2 {}
T {1 pF} 1380 -290 0 0 0.2 0.2 {}
T {6 fingers, 60 uA for bandwidth} 1540 -510 0 0 0.2 0.2 {}
T {10 fingers, 100 uA into 2 pF} 1980 -510 0 0 0.2 0.2 {}
T {120/1 for gm, 1/f noise and offset} 1380 -70 0 0 0.2 0.2 {}
T {body on vdd, drain headroom at ff_hot} 1640 -50 0 0 0.2 0.2 {}
T {1.5 pF, about 30 MHz crossing} 1640 40 0 0 0.2 0.2 {}
T {24/6 load, shorter
for the mirror pole} 1180 330 0 0 0.2 0.2 {}
T {4.3k, cancels
the output pole} 1760 190 0 0 0.2 0.2 {}
T {64/1 for 0.1 V of Vdsat} 1980 330 0 0 0.2 0.2 {}
T {Mdrive2 is sized for 0.1 V of Vdsat, so negative
pulses stay linear down to 0.2 V. It no longer
matches the load, which costs about 35 mV of
offset at out.} 1980 380 0 0 0.2 0.2 {}
N -500 -600 1900 -600 {lab=vdd}
N -500 480 1900 480 {lab=vss}
N -280 -600 -280 -530 {lab=vdd}
N -280 -500 -250 -500 {lab=vdd}
N -320 -500 -340 -500 {lab=ib}
N -340 -500 -340 -420 {lab=ib}
N -500 -420 -340 -420 {lab=ib}
N -340 -420 -280 -420 {lab=ib}
N -280 -470 -280 -420 {lab=ib}
N -280 -420 380 -420 {lab=ib}
N 380 -500 380 -420 {lab=ib}
N 380 -420 820 -420 {lab=ib}
N 820 -500 820 -420 {lab=ib}
N 820 -420 1420 -420 {lab=ib}
N 1420 -500 1420 -420 {lab=ib}
N 1420 -420 1860 -420 {lab=ib}
N 1860 -500 1860 -420 {lab=ib}
N -500 0 -150 0 {lab=in}
N -90 0 280 0 {lab=sum1}
N -60 0 -60 -260 {lab=sum1}
N -60 -260 -60 -380 {lab=sum1}
N -60 -260 -10 -260 {lab=sum1}
N -60 -380 -10 -380 {lab=sum1}
N 20 -360 20 -330 {lab=vss}
N 50 -380 90 -380 {lab=o1}
N 90 -380 90 -260 {lab=o1}
N 50 -260 90 -260 {lab=o1}
N 90 -260 860 -260 {lab=o1}
N 420 -600 420 -530 {lab=vdd}
N 420 -500 450 -500 {lab=vdd}
N 420 -470 420 -100 {lab=tail1}
N 320 -100 520 -100 {lab=tail1}
N 320 -100 320 -30 {lab=tail1}
N 520 -100 520 -30 {lab=tail1}
N 320 0 350 0 {lab=vdd}
N 520 0 490 0 {lab=vdd}
N 560 0 590 0 {lab=vbl}
N 320 30 320 310 {lab=diode1}
N 360 340 480 340 {lab=diode1}
N 380 260 380 340 {lab=diode1}
N 320 260 380 260 {lab=diode1}
N 320 340 290 340 {lab=vss}
N 520 340 550 340 {lab=vss}
N 320 370 320 480 {lab=vss}
N 520 370 520 480 {lab=vss}
N 520 30 520 310 {lab=first1}
N 520 80 610 80 {lab=first1}
N 670 80 760 80 {lab=zero1}
N 820 80 860 80 {lab=o1}
N 790 100 790 140 {lab=vss}
N 520 240 800 240 {lab=first1}
N 800 240 800 340 {lab=first1}
N 800 340 820 340 {lab=first1}
N 860 -600 860 -530 {lab=vdd}
N 860 -500 890 -500 {lab=vdd}
N 860 -470 860 310 {lab=o1}
N 860 370 860 480 {lab=vss}
N 860 340 890 340 {lab=vss}
N 860 0 970 0 {lab=o1}
N 1000 20 1000 60 {lab=vss}
N 1030 0 1130 0 {lab=mid}
N 1080 -360 1080 0 {lab=mid}
N 1080 0 1080 130 {lab=mid}
N 1080 190 1080 480 {lab=vss}
N 1160 20 1160 60 {lab=vss}
N 1190 0 1320 0 {lab=sum2}
N 1240 0 1240 -260 {lab=sum2}
N 1240 -260 1290 -260 {lab=sum2}
N 1350 -260 1900 -260 {lab=out}
N 1080 -360 1130 -360 {lab=mid}
N 1190 -360 1900 -360 {lab=out}
N 1160 -340 1160 -300 {lab=vss}
N 1460 -600 1460 -530 {lab=vdd}
N 1460 -500 1490 -500 {lab=vdd}
N 1460 -470 1460 -100 {lab=tail2}
N 1360 -100 1560 -100 {lab=tail2}
N 1360 -100 1360 -30 {lab=tail2}
N 1560 -100 1560 -30 {lab=tail2}
N 1360 0 1390 0 {lab=vdd}
N 1560 0 1530 0 {lab=vdd}
N 1600 0 1630 0 {lab=vbl}
N 1360 30 1360 310 {lab=diode2}
N 1400 340 1520 340 {lab=diode2}
N 1420 260 1420 340 {lab=diode2}
N 1360 260 1420 260 {lab=diode2}
N 1360 340 1330 340 {lab=vss}
N 1560 340 1590 340 {lab=vss}
N 1360 370 1360 480 {lab=vss}
N 1560 370 1560 480 {lab=vss}
N 1560 30 1560 310 {lab=first2}
N 1560 80 1650 80 {lab=first2}
N 1710 80 1800 80 {lab=zero2}
N 1860 80 1900 80 {lab=out}
N 1830 100 1830 140 {lab=vss}
N 1560 240 1840 240 {lab=first2}
N 1840 240 1840 340 {lab=first2}
N 1840 340 1860 340 {lab=first2}
N 1900 -600 1900 -530 {lab=vdd}
N 1900 -500 1930 -500 {lab=vdd}
N 1900 -470 1900 310 {lab=out}
N 1900 370 1900 480 {lab=vss}
N 1900 340 1930 340 {lab=vss}
N 1900 0 2040 0 {lab=out}
C {devices/iopin.sym} -500 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -500 0 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -500 60 0 0 {name=p4 lab=vbl}
C {devices/iopin.sym} -500 -420 0 1 {name=p5 lab=ib}
C {devices/opin.sym} 2040 0 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=Mref L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -500 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 0 1 0 {name=Cin W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 240 0 0 0 {name=l2 lab=sum1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -260 3 0 {name=Cf1 W=54.77 L=54.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -380 1 1 {name=Rf1 W=1 L=512.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -330 1 0 {name=l3 lab=vss}
C {devices/lab_wire.sym} 300 -260 0 0 {name=l4 lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Mtail1 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -500 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -500 0 0 {name=Msource1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 890 -500 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Minm1 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 0 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 1 {name=Minp1 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 490 0 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 590 0 0 1 {name=l9 lab=vbl}
C {devices/lab_wire.sym} 470 -100 0 0 {name=l10 lab=tail1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 80 3 0 {name=Ccomp1 W=31.623 L=31.623 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 340 0 1 {name=Mdiode1 L=8 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 290 340 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=Mmirror1 L=8 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 340 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 360 260 0 0 {name=l13 lab=diode1}
C {devices/lab_wire.sym} 640 240 0 0 {name=l14 lab=first1}
C {sky130_fd_pr/res_high_po.sym} 790 80 3 0 {name=Rzero1 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 790 140 1 0 {name=l15 lab=vss}
C {devices/lab_wire.sym} 755 80 0 0 {name=l16 lab=zero1}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=Mdrive1 L=2 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 890 340 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 3 0 {name=R1 W=1 L=184 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 60 1 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 -360 1 1 {name=R2 W=1 L=3077 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -300 1 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 0 3 0 {name=R3 W=1 L=187.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 60 1 0 {name=l20 lab=vss}
C {devices/lab_wire.sym} 1120 0 0 0 {name=l21 lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 160 0 0 {name=C1 W=89.44 L=89.44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -260 3 0 {name=C2 W=22.36 L=22.36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_wire.sym} 1300 0 0 0 {name=l22 lab=sum2}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -500 0 0 {name=Mtail2 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1490 -500 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -500 0 0 {name=Msource2 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1930 -500 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 0 0 0 {name=Minm2 L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1390 0 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 0 0 1 {name=Minp2 L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l27 lab=vbl}
C {devices/lab_wire.sym} 1510 -100 0 0 {name=l28 lab=tail2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 80 3 0 {name=Ccomp2 W=27.386 L=27.386 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 340 0 1 {name=Mdiode2 L=6 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1330 340 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 340 0 0 {name=Mmirror2 L=6 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1590 340 0 1 {name=l30 lab=vss}
C {devices/lab_wire.sym} 1400 260 0 0 {name=l31 lab=diode2}
C {devices/lab_wire.sym} 1680 240 0 0 {name=l32 lab=first2}
C {sky130_fd_pr/res_high_po.sym} 1830 80 3 0 {name=Rzero2 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1830 140 1 0 {name=l33 lab=vss}
C {devices/lab_wire.sym} 1795 80 0 0 {name=l34 lab=zero2}
C {sky130_fd_pr/nfet_01v8.sym} 1880 340 0 0 {name=Mdrive2 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1930 340 0 1 {name=l35 lab=vss}
