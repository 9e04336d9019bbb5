* Channel with its sensor and bench sources

.include ../channel/empra.spice
.include sensor.spice

.param t_event=1u supply_ramp=0
.param q_c=0 q_nc=0 q_test=0
.param g_a=1 g_b=1 g_c=1 test_c=0 test_nc=0
.param g_f0=0 g_f1=0 g_f2=0 g_f3=0
.param vth_start=1.2 vth_stop=1.2 t_ramp_start=5u t_ramp_stop=95u

xchannel vdd 0 in_c in_nc tp ten_c ten_nc ga gb gc gf0 gf1 gf2 gf3 vth ibias shape trig empra
xsensor grid_c grid_nc in_c in_nc sensor

* supply and bench current, ramped from zero where a bench asks for it
vdd vdd 0 pwl(0 {vdd*(1-supply_ramp)} 10u {vdd})
iref vdd ibias 10u
rref ibias 0 100meg
cref ibias 0 1p

* static pins through their drivers
vga ga_drive 0 {g_a*vdd}
rga ga_drive ga 1k
vgb gb_drive 0 {g_b*vdd}
rgb gb_drive gb 1k
vgc gc_drive 0 {g_c*vdd}
rgc gc_drive gc 1k
vgf0 gf0_drive 0 {g_f0*vdd}
rgf0 gf0_drive gf0 1k
vgf1 gf1_drive 0 {g_f1*vdd}
rgf1 gf1_drive gf1 1k
vgf2 gf2_drive 0 {g_f2*vdd}
rgf2 gf2_drive gf2 1k
vgf3 gf3_drive 0 {g_f3*vdd}
rgf3 gf3_drive gf3 1k
vten_c ten_c_drive 0 {test_c*vdd}
rten_c ten_c_drive ten_c 1k
vten_nc ten_nc_drive 0 {test_nc*vdd}
rten_nc ten_nc_drive ten_nc 1k

* threshold, a slow ramp where the trigger bench asks for one
vvth vth_drive 0 pwl(0 {vth_start} {t_ramp_start} {vth_start} {t_ramp_stop} {vth_stop})
rvth vth_drive vth 1k

* test pulse, resting at 0 V and stepping down by q_test over 500 fF
vtp tp_drive 0 pwl(0 0 {t_event} 0 {t_event+20n} {-q_test/500f})
rtp tp_drive tp 50

* grid charge, 100 ns of current out of each grid
iq_c grid_c 0 pwl(0 0 {t_event} 0 {t_event+5n} {q_c/95n} {t_event+95n} {q_c/95n} {t_event+100n} 0)
iq_nc grid_nc 0 pwl(0 0 {t_event} 0 {t_event+5n} {q_nc/95n} {t_event+95n} {q_nc/95n} {t_event+100n} 0)

* pin loads
cshape shape 0 2p
ctrig trig 0 1p
