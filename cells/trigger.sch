v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trigger comparator} -400 -560 0 0 0.6 0.6 {}
T {bias reference} -260 -440 0 0 0.4 0.4 {}
T {input stage} 0 -440 0 0 0.4 0.4 {}
T {hysteresis} 400 -440 0 0 0.4 0.4 {}
T {gain stage} 700 -440 0 0 0.4 0.4 {}
T {output} 980 -440 0 0 0.4 0.4 {}
T {5/1, ib pin 0.46 V at ss_cold} -100 -250 0 0 0.2 0.2 {}
T {2 fingers, 10 uA} 200 -250 0 0 0.2 0.2 {}
T {about 0.1 uA from ib} 540 -250 0 0 0.2 0.2 {}
T {1 finger, 5 uA} 840 -250 0 0 0.2 0.2 {}
T {lvt pair for inputs near 0.5 V} -220 -50 0 0 0.2 0.2 {}
T {40/4 for 1.2 mV offset sigma} 270 20 0 0 0.2 0.2 {}
T {on while fired} 520 -70 0 0 0.2 0.2 {}
T {drives 1 pF rail to rail} 1100 -90 0 0 0.2 0.2 {}
T {8/4 load, gm below the pair's} -230 230 0 0 0.2 0.2 {}
T {load copy, no systematic offset} 840 230 0 0 0.2 0.2 {}
T {Mswitch feeds the Mhys current into first while
fired, so the output releases about 2 mV below
vth. Slow crossings with 0.5 mV rms of noise
gave extra edges without it.} 300 160 0 0 0.2 0.2 {}
N -400 -360 1020 -360 {lab=vdd}
N -400 360 1020 360 {lab=vss}
N -180 -360 -180 -270 {lab=vdd}
N -180 -240 -150 -240 {lab=vdd}
N -220 -240 -240 -240 {lab=ib}
N -240 -240 -240 -170 {lab=ib}
N -400 -170 -240 -170 {lab=ib}
N -240 -170 -180 -170 {lab=ib}
N -180 -210 -180 -170 {lab=ib}
N -180 -170 80 -170 {lab=ib}
N 120 -360 120 -270 {lab=vdd}
N 120 -240 150 -240 {lab=vdd}
N 80 -240 80 -170 {lab=ib}
N 80 -170 420 -170 {lab=ib}
N 120 -210 120 -120 {lab=tail}
N 20 -120 220 -120 {lab=tail}
N 20 -120 20 -30 {lab=tail}
N 220 -120 220 -30 {lab=tail}
N -400 0 -20 0 {lab=in}
N 20 0 50 0 {lab=vdd}
N 260 0 290 0 {lab=vth}
N 220 0 190 0 {lab=vdd}
N 20 30 20 210 {lab=diode}
N 220 30 220 210 {lab=first}
N 60 240 180 240 {lab=diode}
N 80 160 80 240 {lab=diode}
N 20 160 80 160 {lab=diode}
N 20 240 -10 240 {lab=vss}
N 220 240 250 240 {lab=vss}
N 20 270 20 360 {lab=vss}
N 220 270 220 360 {lab=vss}
N 460 -360 460 -270 {lab=vdd}
N 460 -240 490 -240 {lab=vdd}
N 420 -240 420 -170 {lab=ib}
N 420 -170 720 -170 {lab=ib}
N 460 -210 460 -110 {lab=hys}
N 460 -80 430 -80 {lab=vdd}
N 460 -50 460 120 {lab=first}
N 220 120 460 120 {lab=first}
N 460 120 620 120 {lab=first}
N 620 120 620 240 {lab=first}
N 620 240 720 240 {lab=first}
N 500 -80 760 -80 {lab=second}
N 760 -360 760 -270 {lab=vdd}
N 760 -240 790 -240 {lab=vdd}
N 720 -240 720 -170 {lab=ib}
N 760 -210 760 210 {lab=second}
N 760 270 760 360 {lab=vss}
N 760 240 790 240 {lab=vss}
N 1020 -360 1020 -110 {lab=vdd}
N 1020 110 1020 360 {lab=vss}
N 980 -80 980 80 {lab=second}
N 760 0 980 0 {lab=second}
N 1020 -50 1020 50 {lab=out}
N 1020 0 1160 0 {lab=out}
N 1020 -80 1050 -80 {lab=vdd}
N 1020 80 1050 80 {lab=vss}
C {devices/iopin.sym} -400 -360 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 360 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vth}
C {devices/iopin.sym} -400 -170 0 1 {name=p5 lab=ib}
C {devices/opin.sym} 1160 0 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=Mref L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -150 -240 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=Mtail L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -240 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 170 -120 0 0 {name=l3 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Min L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 50 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 1 {name=Mth L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 0 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 290 0 0 1 {name=l6 lab=vth}
C {sky130_fd_pr/nfet_01v8.sym} 40 240 0 1 {name=Mdiode L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -10 240 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mmirror L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 240 0 1 {name=l8 lab=vss}
C {devices/lab_wire.sym} 60 160 0 0 {name=l9 lab=diode}
C {devices/lab_wire.sym} 360 120 0 0 {name=l10 lab=first}
C {sky130_fd_pr/pfet_01v8.sym} 740 -240 0 0 {name=Msource L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 790 -240 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 240 0 0 {name=Mgain L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 790 240 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 880 0 0 0 {name=l13 lab=second}
C {sky130_fd_pr/pfet_01v8.sym} 440 -240 0 0 {name=Mhys L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 490 -240 0 1 {name=l14 lab=vdd}
C {devices/lab_wire.sym} 460 -130 0 0 {name=l15 lab=hys}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 1 {name=Mswitch L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 -80 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=Mup L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -80 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=Mdown L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 80 0 1 {name=l18 lab=vss}
