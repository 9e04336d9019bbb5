v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge amplifier pair} -600 -1180 0 0 0.6 0.6 {}
T {collecting chain} -600 -1020 0 0 0.5 0.5 {}
T {bias mirrors} -200 -860 0 0 0.4 0.4 {}
T {gate filters} 1560 -860 0 0 0.4 0.4 {}
T {test injection} 5200 -860 0 0 0.4 0.4 {}
T {input, feedback and reset} 7500 -860 0 0 0.4 0.4 {}
T {folded cascode} 9300 -860 0 0 0.4 0.4 {}
T {output follower} 10500 -860 0 0 0.4 0.4 {}
T {10 uA diode, W/L = 10 keeps
ib above 0.4 V at ss} 110 -670 0 0 0.2 0.2 {}
T {5 uA leg} 510 -650 0 0 0.2 0.2 {}
T {5 uA leg} 910 -650 0 0 0.2 0.2 {}
T {pcas diode, 0.3 to 0.4 V
across Mps} 1310 -670 0 0 0.2 0.2 {}
T {about 60 nA for the
filter replica} 1710 -670 0 0 0.2 0.2 {}
T {sink reference at 5 uA} 510 630 0 0 0.2 0.2 {}
T {ncas diode, 0.3 V
across Mns} 910 620 0 0 0.2 0.2 {}
T {5 uA for the
pcas diode} 1310 620 0 0 0.2 0.2 {}
T {replica, sets the
gate of Mrsn} 1720 430 0 0 0.2 0.2 {}
T {subthreshold resistor
near 0.2 Gohm} 2220 430 0 0 0.2 0.2 {}
T {20 pF on the Mns gate, holds off
nmid coupling through Cgd} 2820 430 0 0 0.2 0.2 {}
T {about 60 nA for the
filter replica} 3310 620 0 0 0.2 0.2 {}
T {replica, sets the
gate of Mrsp} 3330 -470 0 0 0.2 0.2 {}
T {subthreshold resistor near 0.6 Gohm,
keeps bias noise out of the 34x mirror} 3730 -470 0 0 0.2 0.2 {}
T {20 pF on the Mps gate, corner near 10 Hz,
also holds off fold coupling through Cgd} 4530 -470 0 0 0.2 0.2 {}
T {enable inverter} 5560 -150 0 0 0.2 0.2 {}
T {test gate} 6080 395 0 0 0.2 0.2 {}
T {grounds the test capacitor
when disabled} 6560 620 0 0 0.2 0.2 {}
T {test capacitor, same as Cf,
each one of four 7.5 um units,
common-centroid in the layout} 6700 320 0 0 0.2 0.2 {}
T {input, 300 uA, 3600 um2 of gate for
flicker noise, each one of four
segments, ABBA BAAB in the layout} 7700 110 0 0 0.2 0.2 {}
T {Cf, each one of four 7.5 um units, 460 fF
in all for 7.9 mV/fC on the extracted core,
common-centroid in the layout} 7700 -690 0 0 0.2 0.2 {}
T {clamp, below 1 pA at +0.2 V,
0.2 to 0.8 uA at the rail} 8500 -690 0 0 0.2 0.2 {}
T {reset, 1/10 of Mr gives I0 near
100 pA, 32 um2 for matching} 8950 -690 0 0 0.2 0.2 {}
T {reset replica, 10 fingers
equal to Mf} 8740 -420 0 0 0.2 0.2 {}
T {340 uA source, 34 units of Mpb} 9510 -340 0 0 0.2 0.2 {}
T {cascode 40 uA, lvt for headroom,
L = 3 for gain} 9510 -180 0 0 0.2 0.2 {}
T {sink cascode} 9510 20 0 0 0.2 0.2 {}
T {40 uA sink, long for low noise,
8 units of Mnb} 9510 160 0 0 0.2 0.2 {}
T {1 pF keeps the crossover below
the fold pole, 72 deg} 10030 40 0 0 0.2 0.2 {}
T {follower source, 70 uA in 7 units,
ib gate so out does not couple into pbs} 10710 -360 0 0 0.2 0.2 {}
T {follower in weak inversion, Rout below 800 ohm,
96 fingers of 25 um keep the diffusion
within 15 um of its tap} 10710 -20 0 0 0.2 0.2 {}
T {non-collecting chain} 11800 -1020 0 0 0.5 0.5 {}
T {bias mirrors} 12200 -860 0 0 0.4 0.4 {}
T {gate filters} 13960 -860 0 0 0.4 0.4 {}
T {test injection} 17600 -860 0 0 0.4 0.4 {}
T {input, feedback and reset} 19900 -860 0 0 0.4 0.4 {}
T {folded cascode} 21700 -860 0 0 0.4 0.4 {}
T {output follower} 22900 -860 0 0 0.4 0.4 {}
T {10 uA diode, W/L = 10 keeps
ib above 0.4 V at ss} 12510 -670 0 0 0.2 0.2 {}
T {5 uA leg} 12910 -650 0 0 0.2 0.2 {}
T {5 uA leg} 13310 -650 0 0 0.2 0.2 {}
T {pcas diode, 0.3 to 0.4 V
across Mps} 13710 -670 0 0 0.2 0.2 {}
T {about 60 nA for the
filter replica} 14110 -670 0 0 0.2 0.2 {}
T {sink reference at 5 uA} 12910 630 0 0 0.2 0.2 {}
T {ncas diode, 0.3 V
across Mns} 13310 620 0 0 0.2 0.2 {}
T {5 uA for the
pcas diode} 13710 620 0 0 0.2 0.2 {}
T {replica, sets the
gate of Mrsn} 14120 430 0 0 0.2 0.2 {}
T {subthreshold resistor
near 0.2 Gohm} 14620 430 0 0 0.2 0.2 {}
T {20 pF on the Mns gate, holds off
nmid coupling through Cgd} 15220 430 0 0 0.2 0.2 {}
T {about 60 nA for the
filter replica} 15710 620 0 0 0.2 0.2 {}
T {replica, sets the
gate of Mrsp} 15730 -470 0 0 0.2 0.2 {}
T {subthreshold resistor near 0.6 Gohm,
keeps bias noise out of the 34x mirror} 16130 -470 0 0 0.2 0.2 {}
T {20 pF on the Mps gate, corner near 10 Hz,
also holds off fold coupling through Cgd} 16930 -470 0 0 0.2 0.2 {}
T {enable inverter} 17960 -150 0 0 0.2 0.2 {}
T {test gate} 18480 395 0 0 0.2 0.2 {}
T {grounds the test capacitor
when disabled} 18960 620 0 0 0.2 0.2 {}
T {test capacitor, same as Cf,
each one of four 7.5 um units,
common-centroid in the layout} 19100 320 0 0 0.2 0.2 {}
T {input, 300 uA, 3600 um2 of gate for
flicker noise, each one of four
segments, ABBA BAAB in the layout} 20100 110 0 0 0.2 0.2 {}
T {Cf, each one of four 7.5 um units, 460 fF
in all for 7.9 mV/fC on the extracted core,
common-centroid in the layout} 20100 -690 0 0 0.2 0.2 {}
T {clamp, below 1 pA at +0.2 V,
0.2 to 0.8 uA at the rail} 20900 -690 0 0 0.2 0.2 {}
T {reset, 1/10 of Mr gives I0 near
100 pA, 32 um2 for matching} 21350 -690 0 0 0.2 0.2 {}
T {reset replica, 10 fingers
equal to Mf} 21140 -420 0 0 0.2 0.2 {}
T {340 uA source, 34 units of Mpb} 21910 -340 0 0 0.2 0.2 {}
T {cascode 40 uA, lvt for headroom,
L = 3 for gain} 21910 -180 0 0 0.2 0.2 {}
T {sink cascode} 21910 20 0 0 0.2 0.2 {}
T {40 uA sink, long for low noise,
8 units of Mnb} 21910 160 0 0 0.2 0.2 {}
T {1 pF keeps the crossover below
the fold pole, 72 deg} 22430 40 0 0 0.2 0.2 {}
T {follower source, 70 uA in 7 units,
ib gate so out does not couple into pbs} 23110 -360 0 0 0.2 0.2 {}
T {follower in weak inversion, Rout below 800 ohm,
96 fingers of 25 um keep the diffusion
within 15 um of its tap} 23110 -20 0 0 0.2 0.2 {}
N -600 -760 23400 -760 {lab=vdd}
N -600 760 23400 760 {lab=vss}
N -600 -540 3620 -540 {lab=ib_c}
N 20 -760 20 -670 {lab=vdd}
N 20 -640 50 -640 {lab=vdd}
N -20 -640 -40 -640 {lab=ib_c}
N -40 -640 -40 -540 {lab=ib_c}
N 20 -610 20 -540 {lab=ib_c}
N 420 -760 420 -670 {lab=vdd}
N 420 -640 450 -640 {lab=vdd}
N 380 -640 380 -540 {lab=ib_c}
N 420 -610 420 540 {lab=nb_c}
N 820 -760 820 -670 {lab=vdd}
N 820 -640 850 -640 {lab=vdd}
N 780 -640 780 -540 {lab=ib_c}
N 820 -610 820 580 {lab=ncas_c}
N 1220 -760 1220 -670 {lab=vdd}
N 1220 -640 1250 -640 {lab=vdd}
N 1180 -640 1160 -640 {lab=pcas_c}
N 1160 -640 1160 -580 {lab=pcas_c}
N 1160 -580 1220 -580 {lab=pcas_c}
N 1220 -610 1220 -580 {lab=pcas_c}
N 1220 -580 1220 610 {lab=pcas_c}
N 1620 -760 1620 -670 {lab=vdd}
N 1620 -640 1650 -640 {lab=vdd}
N 1580 -640 1580 -540 {lab=ib_c}
N 1620 -610 1620 380 {lab=gn_c}
N 360 540 3180 540 {lab=nb_c}
N 380 640 360 640 {lab=nb_c}
N 360 640 360 540 {lab=nb_c}
N 420 540 420 610 {lab=nb_c}
N 420 670 420 760 {lab=vss}
N 420 640 450 640 {lab=vss}
N 780 640 760 640 {lab=ncas_c}
N 760 640 760 580 {lab=ncas_c}
N 760 580 820 580 {lab=ncas_c}
N 820 580 820 610 {lab=ncas_c}
N 820 670 820 760 {lab=vss}
N 820 640 850 640 {lab=vss}
N 1180 640 1180 540 {lab=nb_c}
N 1220 670 1220 760 {lab=vss}
N 1220 640 1250 640 {lab=vss}
N 1580 440 1560 440 {lab=gn_c}
N 1560 440 1560 380 {lab=gn_c}
N 1560 380 1620 380 {lab=gn_c}
N 1620 380 1620 410 {lab=gn_c}
N 1620 470 1620 540 {lab=nb_c}
N 1620 440 1650 440 {lab=vss}
N 1620 380 2060 380 {lab=gn_c}
N 2060 380 2060 440 {lab=gn_c}
N 2060 440 2080 440 {lab=gn_c}
N 2120 470 2120 540 {lab=nb_c}
N 2120 440 2150 440 {lab=vss}
N 2120 410 2120 340 {lab=nbs_c}
N 2120 340 2640 340 {lab=nbs_c}
N 2640 340 2640 440 {lab=nbs_c}
N 2640 440 2680 440 {lab=nbs_c}
N 2720 410 2720 380 {lab=vss}
N 2720 380 2750 380 {lab=vss}
N 2720 440 2750 440 {lab=vss}
N 2720 470 2720 760 {lab=vss}
N 3180 640 3180 540 {lab=nb_c}
N 3220 670 3220 760 {lab=vss}
N 3220 640 3250 640 {lab=vss}
N 3220 610 3220 -380 {lab=gp_c}
N 3220 -540 3220 -470 {lab=ib_c}
N 3220 -440 3250 -440 {lab=ib_c}
N 3180 -440 3160 -440 {lab=gp_c}
N 3160 -440 3160 -380 {lab=gp_c}
N 3160 -380 3220 -380 {lab=gp_c}
N 3220 -410 3220 -380 {lab=gp_c}
N 3220 -380 3540 -380 {lab=gp_c}
N 3540 -380 3540 -440 {lab=gp_c}
N 3540 -440 3580 -440 {lab=gp_c}
N 3620 -540 3620 -470 {lab=ib_c}
N 3620 -440 3650 -440 {lab=ib_c}
N 3620 -410 3620 -320 {lab=pbs_c}
N 3620 -320 4340 -320 {lab=pbs_c}
N 4340 -320 4340 -440 {lab=pbs_c}
N 4340 -440 4380 -440 {lab=pbs_c}
N 4420 -760 4420 -470 {lab=vdd}
N 4420 -440 4450 -440 {lab=vdd}
N 4420 -410 4420 -380 {lab=vdd}
N 4420 -380 4450 -380 {lab=vdd}
N 5200 0 5420 0 {lab=ten_c}
N 5420 -100 5420 0 {lab=ten_c}
N 5420 0 5420 100 {lab=ten_c}
N 5460 -760 5460 -130 {lab=vdd}
N 5460 -100 5490 -100 {lab=vdd}
N 5460 -70 5460 0 {lab=tenb_c}
N 5460 0 5460 70 {lab=tenb_c}
N 5460 0 5560 0 {lab=tenb_c}
N 5460 130 5460 760 {lab=vss}
N 5460 100 5490 100 {lab=vss}
N 5800 440 6260 440 {lab=tp}
N 6020 440 6020 470 {lab=tp}
N 6020 530 6020 560 {lab=tpn_c}
N 5980 500 5940 500 {lab=ten_c}
N 6020 500 6050 500 {lab=vss}
N 6260 440 6260 470 {lab=tp}
N 6260 530 6260 560 {lab=tpn_c}
N 6220 500 6180 500 {lab=tenb_c}
N 6260 500 6290 500 {lab=vdd}
N 6020 560 7300 560 {lab=tpn_c}
N 6460 560 6460 610 {lab=tpn_c}
N 6460 670 6460 760 {lab=vss}
N 6420 640 6380 640 {lab=tenb_c}
N 6460 640 6490 640 {lab=vss}
N 6700 400 6700 430 {lab=in_c}
N 6700 490 6700 560 {lab=tpn_c}
N 6900 400 6900 430 {lab=in_c}
N 6900 490 6900 560 {lab=tpn_c}
N 7100 400 7100 430 {lab=in_c}
N 7100 490 7100 560 {lab=tpn_c}
N 7300 400 7300 430 {lab=in_c}
N 7300 490 7300 560 {lab=tpn_c}
N 6700 400 8280 400 {lab=in_c}
N 7500 -600 7500 400 {lab=in_c}
N 7100 0 7500 0 {lab=in_c}
N 7680 300 7680 400 {lab=in_c}
N 7720 200 7720 270 {lab=fold_c}
N 7720 330 7720 760 {lab=vss}
N 7720 300 7750 300 {lab=vss}
N 7880 300 7880 400 {lab=in_c}
N 7920 200 7920 270 {lab=fold_c}
N 7920 330 7920 760 {lab=vss}
N 7920 300 7950 300 {lab=vss}
N 8080 300 8080 400 {lab=in_c}
N 8120 200 8120 270 {lab=fold_c}
N 8120 330 8120 760 {lab=vss}
N 8120 300 8150 300 {lab=vss}
N 8280 300 8280 400 {lab=in_c}
N 8320 330 8320 760 {lab=vss}
N 8320 300 8350 300 {lab=vss}
N 7720 200 8320 200 {lab=fold_c}
N 8320 -230 8320 270 {lab=fold_c}
N 8320 -230 9420 -230 {lab=fold_c}
N 9420 -760 9420 -360 {lab=vdd}
N 9420 -300 9420 -230 {lab=fold_c}
N 9380 -330 9340 -330 {lab=pbs_c}
N 9420 -330 9450 -330 {lab=vdd}
N 9420 -230 9420 -180 {lab=fold_c}
N 9420 -120 9420 -60 {lab=vo_c}
N 9380 -150 9340 -150 {lab=pcas_c}
N 9420 -150 9450 -150 {lab=vdd}
N 9420 -60 9420 0 {lab=vo_c}
N 9420 60 9420 150 {lab=nmid_c}
N 9380 30 9340 30 {lab=ncas_c}
N 9420 30 9450 30 {lab=vss}
N 9420 210 9420 760 {lab=vss}
N 9380 180 9340 180 {lab=nbs_c}
N 9420 180 9450 180 {lab=vss}
N 9420 -60 10580 -60 {lab=vo_c}
N 9900 -60 9900 30 {lab=vo_c}
N 9900 90 9900 760 {lab=vss}
N 10300 -440 10300 -60 {lab=vo_c}
N 10620 -760 10620 -360 {lab=vdd}
N 10620 -300 10620 -200 {lab=out_c}
N 10580 -330 10540 -330 {lab=ib_c}
N 10620 -330 10650 -330 {lab=vdd}
N 10620 -200 10620 -90 {lab=out_c}
N 10620 -30 10620 760 {lab=vss}
N 10620 -60 10650 -60 {lab=out_c}
N 10620 -200 11000 -200 {lab=out_c}
N 7500 -600 9080 -600 {lab=in_c}
N 7700 -440 10300 -440 {lab=vo_c}
N 7700 -600 7700 -550 {lab=in_c}
N 7700 -490 7700 -440 {lab=vo_c}
N 7900 -600 7900 -550 {lab=in_c}
N 7900 -490 7900 -440 {lab=vo_c}
N 8100 -600 8100 -550 {lab=in_c}
N 8100 -490 8100 -440 {lab=vo_c}
N 8300 -600 8300 -550 {lab=in_c}
N 8300 -490 8300 -440 {lab=vo_c}
N 8580 -600 8580 -550 {lab=in_c}
N 8580 -490 8580 -440 {lab=vo_c}
N 8540 -520 8520 -520 {lab=vo_c}
N 8520 -520 8520 -440 {lab=vo_c}
N 8580 -520 8610 -520 {lab=vss}
N 8880 -490 8880 -440 {lab=vo_c}
N 8880 -520 8850 -520 {lab=vo_c}
N 8850 -520 8850 -440 {lab=vo_c}
N 8880 -550 8880 -570 {lab=irst_c}
N 8880 -570 8940 -570 {lab=irst_c}
N 8940 -570 8940 -520 {lab=irst_c}
N 8920 -520 9040 -520 {lab=irst_c}
N 9080 -600 9080 -550 {lab=in_c}
N 9080 -490 9080 -440 {lab=vo_c}
N 9080 -520 9110 -520 {lab=vo_c}
N 9110 -520 9110 -440 {lab=vo_c}
N 11800 -540 16020 -540 {lab=ib_nc}
N 12420 -760 12420 -670 {lab=vdd}
N 12420 -640 12450 -640 {lab=vdd}
N 12380 -640 12360 -640 {lab=ib_nc}
N 12360 -640 12360 -540 {lab=ib_nc}
N 12420 -610 12420 -540 {lab=ib_nc}
N 12820 -760 12820 -670 {lab=vdd}
N 12820 -640 12850 -640 {lab=vdd}
N 12780 -640 12780 -540 {lab=ib_nc}
N 12820 -610 12820 540 {lab=nb_nc}
N 13220 -760 13220 -670 {lab=vdd}
N 13220 -640 13250 -640 {lab=vdd}
N 13180 -640 13180 -540 {lab=ib_nc}
N 13220 -610 13220 580 {lab=ncas_nc}
N 13620 -760 13620 -670 {lab=vdd}
N 13620 -640 13650 -640 {lab=vdd}
N 13580 -640 13560 -640 {lab=pcas_nc}
N 13560 -640 13560 -580 {lab=pcas_nc}
N 13560 -580 13620 -580 {lab=pcas_nc}
N 13620 -610 13620 -580 {lab=pcas_nc}
N 13620 -580 13620 610 {lab=pcas_nc}
N 14020 -760 14020 -670 {lab=vdd}
N 14020 -640 14050 -640 {lab=vdd}
N 13980 -640 13980 -540 {lab=ib_nc}
N 14020 -610 14020 380 {lab=gn_nc}
N 12760 540 15580 540 {lab=nb_nc}
N 12780 640 12760 640 {lab=nb_nc}
N 12760 640 12760 540 {lab=nb_nc}
N 12820 540 12820 610 {lab=nb_nc}
N 12820 670 12820 760 {lab=vss}
N 12820 640 12850 640 {lab=vss}
N 13180 640 13160 640 {lab=ncas_nc}
N 13160 640 13160 580 {lab=ncas_nc}
N 13160 580 13220 580 {lab=ncas_nc}
N 13220 580 13220 610 {lab=ncas_nc}
N 13220 670 13220 760 {lab=vss}
N 13220 640 13250 640 {lab=vss}
N 13580 640 13580 540 {lab=nb_nc}
N 13620 670 13620 760 {lab=vss}
N 13620 640 13650 640 {lab=vss}
N 13980 440 13960 440 {lab=gn_nc}
N 13960 440 13960 380 {lab=gn_nc}
N 13960 380 14020 380 {lab=gn_nc}
N 14020 380 14020 410 {lab=gn_nc}
N 14020 470 14020 540 {lab=nb_nc}
N 14020 440 14050 440 {lab=vss}
N 14020 380 14460 380 {lab=gn_nc}
N 14460 380 14460 440 {lab=gn_nc}
N 14460 440 14480 440 {lab=gn_nc}
N 14520 470 14520 540 {lab=nb_nc}
N 14520 440 14550 440 {lab=vss}
N 14520 410 14520 340 {lab=nbs_nc}
N 14520 340 15040 340 {lab=nbs_nc}
N 15040 340 15040 440 {lab=nbs_nc}
N 15040 440 15080 440 {lab=nbs_nc}
N 15120 410 15120 380 {lab=vss}
N 15120 380 15150 380 {lab=vss}
N 15120 440 15150 440 {lab=vss}
N 15120 470 15120 760 {lab=vss}
N 15580 640 15580 540 {lab=nb_nc}
N 15620 670 15620 760 {lab=vss}
N 15620 640 15650 640 {lab=vss}
N 15620 610 15620 -380 {lab=gp_nc}
N 15620 -540 15620 -470 {lab=ib_nc}
N 15620 -440 15650 -440 {lab=ib_nc}
N 15580 -440 15560 -440 {lab=gp_nc}
N 15560 -440 15560 -380 {lab=gp_nc}
N 15560 -380 15620 -380 {lab=gp_nc}
N 15620 -410 15620 -380 {lab=gp_nc}
N 15620 -380 15940 -380 {lab=gp_nc}
N 15940 -380 15940 -440 {lab=gp_nc}
N 15940 -440 15980 -440 {lab=gp_nc}
N 16020 -540 16020 -470 {lab=ib_nc}
N 16020 -440 16050 -440 {lab=ib_nc}
N 16020 -410 16020 -320 {lab=pbs_nc}
N 16020 -320 16740 -320 {lab=pbs_nc}
N 16740 -320 16740 -440 {lab=pbs_nc}
N 16740 -440 16780 -440 {lab=pbs_nc}
N 16820 -760 16820 -470 {lab=vdd}
N 16820 -440 16850 -440 {lab=vdd}
N 16820 -410 16820 -380 {lab=vdd}
N 16820 -380 16850 -380 {lab=vdd}
N 17600 0 17820 0 {lab=ten_nc}
N 17820 -100 17820 0 {lab=ten_nc}
N 17820 0 17820 100 {lab=ten_nc}
N 17860 -760 17860 -130 {lab=vdd}
N 17860 -100 17890 -100 {lab=vdd}
N 17860 -70 17860 0 {lab=tenb_nc}
N 17860 0 17860 70 {lab=tenb_nc}
N 17860 0 17960 0 {lab=tenb_nc}
N 17860 130 17860 760 {lab=vss}
N 17860 100 17890 100 {lab=vss}
N 18200 440 18660 440 {lab=tp}
N 18420 440 18420 470 {lab=tp}
N 18420 530 18420 560 {lab=tpn_nc}
N 18380 500 18340 500 {lab=ten_nc}
N 18420 500 18450 500 {lab=vss}
N 18660 440 18660 470 {lab=tp}
N 18660 530 18660 560 {lab=tpn_nc}
N 18620 500 18580 500 {lab=tenb_nc}
N 18660 500 18690 500 {lab=vdd}
N 18420 560 19700 560 {lab=tpn_nc}
N 18860 560 18860 610 {lab=tpn_nc}
N 18860 670 18860 760 {lab=vss}
N 18820 640 18780 640 {lab=tenb_nc}
N 18860 640 18890 640 {lab=vss}
N 19100 400 19100 430 {lab=in_nc}
N 19100 490 19100 560 {lab=tpn_nc}
N 19300 400 19300 430 {lab=in_nc}
N 19300 490 19300 560 {lab=tpn_nc}
N 19500 400 19500 430 {lab=in_nc}
N 19500 490 19500 560 {lab=tpn_nc}
N 19700 400 19700 430 {lab=in_nc}
N 19700 490 19700 560 {lab=tpn_nc}
N 19100 400 20680 400 {lab=in_nc}
N 19900 -600 19900 400 {lab=in_nc}
N 19500 0 19900 0 {lab=in_nc}
N 20080 300 20080 400 {lab=in_nc}
N 20120 200 20120 270 {lab=fold_nc}
N 20120 330 20120 760 {lab=vss}
N 20120 300 20150 300 {lab=vss}
N 20280 300 20280 400 {lab=in_nc}
N 20320 200 20320 270 {lab=fold_nc}
N 20320 330 20320 760 {lab=vss}
N 20320 300 20350 300 {lab=vss}
N 20480 300 20480 400 {lab=in_nc}
N 20520 200 20520 270 {lab=fold_nc}
N 20520 330 20520 760 {lab=vss}
N 20520 300 20550 300 {lab=vss}
N 20680 300 20680 400 {lab=in_nc}
N 20720 330 20720 760 {lab=vss}
N 20720 300 20750 300 {lab=vss}
N 20120 200 20720 200 {lab=fold_nc}
N 20720 -230 20720 270 {lab=fold_nc}
N 20720 -230 21820 -230 {lab=fold_nc}
N 21820 -760 21820 -360 {lab=vdd}
N 21820 -300 21820 -230 {lab=fold_nc}
N 21780 -330 21740 -330 {lab=pbs_nc}
N 21820 -330 21850 -330 {lab=vdd}
N 21820 -230 21820 -180 {lab=fold_nc}
N 21820 -120 21820 -60 {lab=vo_nc}
N 21780 -150 21740 -150 {lab=pcas_nc}
N 21820 -150 21850 -150 {lab=vdd}
N 21820 -60 21820 0 {lab=vo_nc}
N 21820 60 21820 150 {lab=nmid_nc}
N 21780 30 21740 30 {lab=ncas_nc}
N 21820 30 21850 30 {lab=vss}
N 21820 210 21820 760 {lab=vss}
N 21780 180 21740 180 {lab=nbs_nc}
N 21820 180 21850 180 {lab=vss}
N 21820 -60 22980 -60 {lab=vo_nc}
N 22300 -60 22300 30 {lab=vo_nc}
N 22300 90 22300 760 {lab=vss}
N 22700 -440 22700 -60 {lab=vo_nc}
N 23020 -760 23020 -360 {lab=vdd}
N 23020 -300 23020 -200 {lab=out_nc}
N 22980 -330 22940 -330 {lab=ib_nc}
N 23020 -330 23050 -330 {lab=vdd}
N 23020 -200 23020 -90 {lab=out_nc}
N 23020 -30 23020 760 {lab=vss}
N 23020 -60 23050 -60 {lab=out_nc}
N 23020 -200 23400 -200 {lab=out_nc}
N 19900 -600 21480 -600 {lab=in_nc}
N 20100 -440 22700 -440 {lab=vo_nc}
N 20100 -600 20100 -550 {lab=in_nc}
N 20100 -490 20100 -440 {lab=vo_nc}
N 20300 -600 20300 -550 {lab=in_nc}
N 20300 -490 20300 -440 {lab=vo_nc}
N 20500 -600 20500 -550 {lab=in_nc}
N 20500 -490 20500 -440 {lab=vo_nc}
N 20700 -600 20700 -550 {lab=in_nc}
N 20700 -490 20700 -440 {lab=vo_nc}
N 20980 -600 20980 -550 {lab=in_nc}
N 20980 -490 20980 -440 {lab=vo_nc}
N 20940 -520 20920 -520 {lab=vo_nc}
N 20920 -520 20920 -440 {lab=vo_nc}
N 20980 -520 21010 -520 {lab=vss}
N 21280 -490 21280 -440 {lab=vo_nc}
N 21280 -520 21250 -520 {lab=vo_nc}
N 21250 -520 21250 -440 {lab=vo_nc}
N 21280 -550 21280 -570 {lab=irst_nc}
N 21280 -570 21340 -570 {lab=irst_nc}
N 21340 -570 21340 -520 {lab=irst_nc}
N 21320 -520 21440 -520 {lab=irst_nc}
N 21480 -600 21480 -550 {lab=in_nc}
N 21480 -490 21480 -440 {lab=vo_nc}
N 21480 -520 21510 -520 {lab=vo_nc}
N 21510 -520 21510 -440 {lab=vo_nc}
C {devices/iopin.sym} -600 -760 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 760 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 7100 0 0 1 {name=p3 lab=in_c}
C {devices/iopin.sym} 19500 0 0 1 {name=p4 lab=in_nc}
C {devices/ipin.sym} 5800 440 0 0 {name=p5 lab=tp}
C {devices/ipin.sym} 5200 0 0 0 {name=p6 lab=ten_c}
C {devices/ipin.sym} 17600 0 0 0 {name=p7 lab=ten_nc}
C {devices/opin.sym} 11000 -200 0 0 {name=p8 lab=out_c}
C {devices/opin.sym} 23400 -200 0 0 {name=p9 lab=out_nc}
C {devices/iopin.sym} -600 -540 0 1 {name=p10 lab=ib_c}
C {devices/iopin.sym} 11800 -540 0 1 {name=p11 lab=ib_nc}
C {devices/iopin.sym} -600 -300 0 1 {name=p12 lab=irst_c}
C {devices/iopin.sym} 11800 -300 0 1 {name=p13 lab=irst_nc}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=Mpb_c L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 -640 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9400 -330 0 0 {name=Mps_c L=2 W=680 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9340 -330 0 0 {name=l2 lab=pbs_c}
C {devices/lab_pin.sym} 9450 -330 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 10600 -330 0 0 {name=Mpf_c L=2 W=140 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10540 -330 0 0 {name=l4 lab=ib_c}
C {devices/lab_pin.sym} 10650 -330 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -640 0 0 {name=Mpn_c L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -640 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 0 {name=Mpm_c L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -640 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -640 0 0 {name=Mpd_c L=1 W=20.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -640 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=Mnb_c L=6.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 640 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=Mnd_c L=4.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 640 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=Mnp_c L=6.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1250 640 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 640 0 0 {name=Mxsp_c L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3250 640 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -440 0 0 {name=Mxrp_c L=1.0 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3250 -440 0 1 {name=l13 lab=ib_c}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -440 0 0 {name=Mrsp_c L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3650 -440 0 1 {name=l14 lab=ib_c}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -440 0 0 {name=Cpb_c L=20 W=120.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4450 -440 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 4450 -380 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -640 0 0 {name=Mxsn_c L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -640 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=Mxrn_c L=1 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 440 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=Mrsn_c L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2150 440 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 440 0 0 {name=Cnb_c L=20 W=120.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2750 440 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 2750 380 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7700 300 0 0 {name=Mi_c1 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7750 300 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7900 300 0 0 {name=Mi_c2 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7950 300 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8100 300 0 0 {name=Mi_c3 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8150 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8300 300 0 0 {name=Mi_c4 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8350 300 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9400 -150 0 0 {name=Mpc_c L=3.0 W=150.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9340 -150 0 0 {name=l26 lab=pcas_c}
C {devices/lab_pin.sym} 9450 -150 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9400 30 0 0 {name=Mnc_c L=1 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9340 30 0 0 {name=l28 lab=ncas_c}
C {devices/lab_pin.sym} 9450 30 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9400 180 0 0 {name=Mns_c L=6.0 W=80.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9340 180 0 0 {name=l30 lab=nbs_c}
C {devices/lab_pin.sym} 9450 180 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9900 60 0 0 {name=Cc_c W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7700 -520 0 0 {name=Cf_c1 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7900 -520 0 0 {name=Cf_c2 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8100 -520 0 0 {name=Cf_c3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8300 -520 0 0 {name=Cf_c4 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9060 -520 2 1 {name=Mf_c L=16.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8900 -520 2 0 {name=Mr_c L=16.0 W=20.0 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8560 -520 2 1 {name=Mcl_c L=16.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8610 -520 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 10600 -60 0 0 {name=Mfo_c L=0.8 W=2400 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 10650 -60 0 1 {name=l33 lab=out_c}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6700 460 0 0 {name=Ct_c1 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6900 460 0 0 {name=Ct_c2 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7100 460 0 0 {name=Ct_c3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7300 460 0 0 {name=Ct_c4 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6000 500 0 0 {name=Mtn_c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5940 500 0 0 {name=l34 lab=ten_c}
C {devices/lab_pin.sym} 6050 500 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6240 500 0 0 {name=Mtp_c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 500 0 0 {name=l36 lab=tenb_c}
C {devices/lab_pin.sym} 6290 500 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6440 640 0 0 {name=Mtg_c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6380 640 0 0 {name=l38 lab=tenb_c}
C {devices/lab_pin.sym} 6490 640 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5440 -100 0 0 {name=Mip_c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5490 -100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5440 100 0 0 {name=Min_c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5490 100 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 5560 0 0 1 {name=l42 lab=tenb_c}
C {devices/lab_wire.sym} 1000 540 0 0 {name=l43 lab=nb_c}
C {devices/lab_wire.sym} 820 0 0 0 {name=l44 lab=ncas_c}
C {devices/lab_wire.sym} 1220 0 0 0 {name=l45 lab=pcas_c}
C {devices/lab_wire.sym} 1620 0 0 0 {name=l46 lab=gn_c}
C {devices/lab_wire.sym} 2400 340 0 0 {name=l47 lab=nbs_c}
C {devices/lab_wire.sym} 3400 -380 0 0 {name=l48 lab=gp_c}
C {devices/lab_wire.sym} 4000 -320 0 0 {name=l49 lab=pbs_c}
C {devices/lab_wire.sym} 6600 560 0 0 {name=l50 lab=tpn_c}
C {devices/lab_wire.sym} 8800 -230 0 0 {name=l51 lab=fold_c}
C {devices/lab_wire.sym} 9700 -60 0 0 {name=l52 lab=vo_c}
C {devices/lab_wire.sym} 9420 100 0 0 {name=l53 lab=nmid_c}
C {devices/lab_wire.sym} 8990 -520 0 0 {name=l54 lab=irst_c}
C {sky130_fd_pr/pfet_01v8.sym} 12400 -640 0 0 {name=Mpb_nc L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12450 -640 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 21800 -330 0 0 {name=Mps_nc L=2 W=680 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 21740 -330 0 0 {name=l56 lab=pbs_nc}
C {devices/lab_pin.sym} 21850 -330 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 23000 -330 0 0 {name=Mpf_nc L=2 W=140 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 22940 -330 0 0 {name=l58 lab=ib_nc}
C {devices/lab_pin.sym} 23050 -330 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 12800 -640 0 0 {name=Mpn_nc L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12850 -640 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 13200 -640 0 0 {name=Mpm_nc L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 13250 -640 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 13600 -640 0 0 {name=Mpd_nc L=1 W=20.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 13650 -640 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 12800 640 0 0 {name=Mnb_nc L=6.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 12850 640 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13200 640 0 0 {name=Mnd_nc L=4.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 13250 640 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13600 640 0 0 {name=Mnp_nc L=6.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 13650 640 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 15600 640 0 0 {name=Mxsp_nc L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 15650 640 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 15600 -440 0 0 {name=Mxrp_nc L=1.0 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 15650 -440 0 1 {name=l67 lab=ib_nc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 16000 -440 0 0 {name=Mrsp_nc L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 16050 -440 0 1 {name=l68 lab=ib_nc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 16800 -440 0 0 {name=Cpb_nc L=20 W=120.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 16850 -440 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 16850 -380 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 14000 -640 0 0 {name=Mxsn_nc L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14050 -640 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 14000 440 0 0 {name=Mxrn_nc L=1 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14050 440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 14500 440 0 0 {name=Mrsn_nc L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 14550 440 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 15100 440 0 0 {name=Cnb_nc L=20 W=120.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 15150 440 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 15150 380 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20100 300 0 0 {name=Mi_nc1 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20150 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20300 300 0 0 {name=Mi_nc2 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20350 300 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20500 300 0 0 {name=Mi_nc3 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20550 300 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20700 300 0 0 {name=Mi_nc4 L=1.5 W=600 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20750 300 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 21800 -150 0 0 {name=Mpc_nc L=3.0 W=150.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 21740 -150 0 0 {name=l80 lab=pcas_nc}
C {devices/lab_pin.sym} 21850 -150 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 21800 30 0 0 {name=Mnc_nc L=1 W=40.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 21740 30 0 0 {name=l82 lab=ncas_nc}
C {devices/lab_pin.sym} 21850 30 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 21800 180 0 0 {name=Mns_nc L=6.0 W=80.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 21740 180 0 0 {name=l84 lab=nbs_nc}
C {devices/lab_pin.sym} 21850 180 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 22300 60 0 0 {name=Cc_nc W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20100 -520 0 0 {name=Cf_nc1 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20300 -520 0 0 {name=Cf_nc2 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20500 -520 0 0 {name=Cf_nc3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20700 -520 0 0 {name=Cf_nc4 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 21460 -520 2 1 {name=Mf_nc L=16.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 21300 -520 2 0 {name=Mr_nc L=16.0 W=20.0 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20960 -520 2 1 {name=Mcl_nc L=16.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 21010 -520 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 23000 -60 0 0 {name=Mfo_nc L=0.8 W=2400 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 23050 -60 0 1 {name=l87 lab=out_nc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 19100 460 0 0 {name=Ct_nc1 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 19300 460 0 0 {name=Ct_nc2 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 19500 460 0 0 {name=Ct_nc3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 19700 460 0 0 {name=Ct_nc4 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 18400 500 0 0 {name=Mtn_nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 18340 500 0 0 {name=l88 lab=ten_nc}
C {devices/lab_pin.sym} 18450 500 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 18640 500 0 0 {name=Mtp_nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 18580 500 0 0 {name=l90 lab=tenb_nc}
C {devices/lab_pin.sym} 18690 500 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 18840 640 0 0 {name=Mtg_nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 18780 640 0 0 {name=l92 lab=tenb_nc}
C {devices/lab_pin.sym} 18890 640 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 17840 -100 0 0 {name=Mip_nc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 17890 -100 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 17840 100 0 0 {name=Min_nc L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 17890 100 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 17960 0 0 1 {name=l96 lab=tenb_nc}
C {devices/lab_pin.sym} 18200 440 0 0 {name=l97 lab=tp}
C {devices/lab_wire.sym} 13400 540 0 0 {name=l98 lab=nb_nc}
C {devices/lab_wire.sym} 13220 0 0 0 {name=l99 lab=ncas_nc}
C {devices/lab_wire.sym} 13620 0 0 0 {name=l100 lab=pcas_nc}
C {devices/lab_wire.sym} 14020 0 0 0 {name=l101 lab=gn_nc}
C {devices/lab_wire.sym} 14800 340 0 0 {name=l102 lab=nbs_nc}
C {devices/lab_wire.sym} 15800 -380 0 0 {name=l103 lab=gp_nc}
C {devices/lab_wire.sym} 16400 -320 0 0 {name=l104 lab=pbs_nc}
C {devices/lab_wire.sym} 19000 560 0 0 {name=l105 lab=tpn_nc}
C {devices/lab_wire.sym} 21200 -230 0 0 {name=l106 lab=fold_nc}
C {devices/lab_wire.sym} 22100 -60 0 0 {name=l107 lab=vo_nc}
C {devices/lab_wire.sym} 21820 100 0 0 {name=l108 lab=nmid_nc}
C {devices/lab_wire.sym} 21390 -520 0 0 {name=l109 lab=irst_nc}
