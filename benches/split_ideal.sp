EMPRA matching split with ideal charge amplifiers
* The matching bench's runs and figures on a channel whose charge amplifiers are
* voltage gains of exactly a_ideal, with Cf = Ct = 500 fF and 17 pF of their own at
* the input, so that its crosstalk term can be set against Cig / (A Cf).
.param a_ideal=16700
.include sensor.spice

.param t_event=1u supply_ramp=0
.param q_c=0 q_nc=0 q_test=0
.param g_a=1 g_b=1 g_c=1 test_c=0 test_nc=0
.param vth_start=1.2 vth_stop=1.2 t_ramp_start=5u t_ramp_stop=95u

xchannel vdd 0 in_c in_nc tp ten_c ten_nc ga gb gc vth ibias shape trig empra_ideal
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

* ideal pair, followers shifted to the reference's level at tt
.subckt csa_ideal vdd vss in_c in_nc tp ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc
vrest_c rest_c vss 0.55
ea_c vo_c vss rest_c in_c {a_ideal}
cf_c in_c vo_c 500f
rf_c in_c vo_c 10g
cin_c in_c vss 17p
btest_c plate_c vss v = v(ten_c) > 0.9 ? v(tp) : 0
ct_c in_c plate_c 500f
efollower_c drive_c vss vo_c vss 1
vshift_c drive_c shifted_c -0.355
rfollower_c shifted_c out_c 780
rib_c ib_c vss 10k
rirst_c irst_c vss 10k

vrest_nc rest_nc vss 0.55
ea_nc vo_nc vss rest_nc in_nc {a_ideal}
cf_nc in_nc vo_nc 500f
rf_nc in_nc vo_nc 10g
cin_nc in_nc vss 17p
btest_nc plate_nc vss v = v(ten_nc) > 0.9 ? v(tp) : 0
ct_nc in_nc plate_nc 500f
efollower_nc drive_nc vss vo_nc vss 1
vshift_nc drive_nc shifted_nc -0.355
rfollower_nc shifted_nc out_nc 780
rib_nc ib_nc vss 10k
rirst_nc irst_nc vss 10k
.ends csa_ideal

.subckt empra_ideal vdd vss in_c in_nc tp ten_c ten_nc ga gb gc vth ibias shape trig

* ideal charge amplifiers
xcsa vdd vss in_c in_nc tp ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc csa_ideal

* difference with relative gain, fine code 0000
xdiff vdd vss out_c out_nc ga gb gc vss vss vss vss vref ib_diff diff diffamp

* shaper
xshaper vdd vss diff vbl ib_sh shape shaper

* trigger
xtrigger vdd vss shape vth ib_cmp trig trigger

* bias
xbias vdd vss ibias ib_c ib_nc irst_c irst_nc ib_diff ib_sh ib_cmp vref vbl bias

* estimated wire loads
* Routes are taken as 0.2 fF/um of metal 2 over the lengths of the floor plan,
* with the inputs' routes to the pads and the follower outputs' runs to the
* difference network the longest.
cwire_in_c in_c vss 60f
cwire_in_nc in_nc vss 60f
cwire_inputs in_c in_nc 5f
cwire_out_c out_c vss 80f
cwire_out_nc out_nc vss 80f
cwire_diff diff vss 40f
cwire_shape shape vss 60f
cwire_trig trig vss 40f
cwire_vref vref vss 60f
cwire_vbl vbl vss 60f
cwire_irst_c irst_c vss 40f
cwire_irst_nc irst_nc vss 40f
cwire_ib_c ib_c vss 60f
cwire_ib_nc ib_nc vss 60f
cwire_ib_diff ib_diff vss 60f
cwire_ib_sh ib_sh vss 60f
cwire_ib_cmp ib_cmp vss 60f
.ends empra_ideal

* save only what the figures read
.save v(shape) v(xchannel.xcsa.vo_c) v(xchannel.xcsa.vo_nc) v(xchannel.diff) v(xchannel.xdiff.inp) v(xchannel.xdiff.inn)

.control
set wr_singlescale
set wr_vecnames

* With mismatch, each transient starts with a small settling wave of its own at the
* core outputs, which reaches the shaper at about 0.1 mV near the peak. Every pulse
* run therefore has a quiet twin with the same switches and no charge, which the
* figures subtract.

* G = 1, quiet, then 27 fC on both grids, then on the collecting grid alone
reset
tran 5n 12u 0 20n
wrdata quiet_g1.txt v(shape)
alterparam q_c = 27f
alterparam q_nc = 27f
reset
tran 5n 12u 0 20n
wrdata both.txt v(shape)
alterparam q_nc = 0
reset
tran 5n 8u 0 20n
wrdata single.txt v(shape)
alterparam q_c = 0

* G = 0.62, 27 fC through each test capacitor in turn
alterparam g_c = 0
alterparam test_c = 1
reset
tran 5n 8u 0 20n
wrdata quiet_g062_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata g062_c.txt v(shape) v(xchannel.xcsa.vo_c) v(xchannel.xcsa.vo_nc) v(xchannel.diff) v(xchannel.xdiff.inp) v(xchannel.xdiff.inn)
alterparam q_test = 0
alterparam test_c = 0
alterparam test_nc = 1
reset
tran 5n 8u 0 20n
wrdata quiet_g062_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata g062_nc.txt v(shape) v(xchannel.xcsa.vo_c) v(xchannel.xcsa.vo_nc) v(xchannel.diff) v(xchannel.xdiff.inp) v(xchannel.xdiff.inn)

* G = 0.51, the same
alterparam q_test = 0
alterparam g_b = 0
alterparam test_nc = 0
alterparam test_c = 1
reset
tran 5n 8u 0 20n
wrdata quiet_g051_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata g051_c.txt v(shape) v(xchannel.xcsa.vo_c) v(xchannel.xcsa.vo_nc) v(xchannel.diff) v(xchannel.xdiff.inp) v(xchannel.xdiff.inn)
alterparam q_test = 0
alterparam test_c = 0
alterparam test_nc = 1
reset
tran 5n 8u 0 20n
wrdata quiet_g051_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata g051_nc.txt v(shape) v(xchannel.xcsa.vo_c) v(xchannel.xcsa.vo_nc) v(xchannel.diff) v(xchannel.xdiff.inp) v(xchannel.xdiff.inn)
.endc
.end
