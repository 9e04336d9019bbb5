EMPRA model fit, charge amplifier pair
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice

.param t_event=1u q_in=0 q_test=0 test=0 join=1t

* pair and bias, with the channel's later stages as loads at G = 1
xcsa vdd 0 in_c in_nc tp ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc csa_pair
xdiff vdd 0 out_c out_nc ga gb gc gf0 gf1 gf2 gf3 vref ib_diff diff diffamp
xshaper vdd 0 diff vbl ib_sh shape shaper
xtrigger vdd 0 shape vth ib_cmp trig trigger
xbias vdd 0 ibias ib_c ib_nc irst_c irst_nc ib_diff ib_sh ib_cmp vref vbl bias
cshape shape 0 2p
ctrig trig 0 1p
vvth vth_drive 0 1.2
rvth vth_drive vth 1k

* channel wire loads
@WIRES@

* supply and bench current
vdd vdd 0 @VDD@
iref vdd ibias 10u
rref ibias 0 100meg
cref ibias 0 1p

* G = 1 and the test enables through their drivers
vga ga_drive 0 @VDD@
rga ga_drive ga 1k
vgb gb_drive 0 @VDD@
rgb gb_drive gb 1k
vgc gc_drive 0 @VDD@
rgc gc_drive gc 1k
vgf0 gf0_drive 0 0
rgf0 gf0_drive gf0 1k
vgf1 gf1_drive 0 0
rgf1 gf1_drive gf1 1k
vgf2 gf2_drive 0 0
rgf2 gf2_drive gf2 1k
vgf3 gf3_drive 0 0
rgf3 gf3_drive gf3 1k
vten ten_drive 0 {test*@VDD@}
rten_c ten_drive ten_c 1k
rten_nc ten_drive ten_nc 1k

* sensor, joined to the inputs only where join is small
xsensor grid_c grid_nc sense_c sense_nc sensor
rjoin_c sense_c in_c {join}
rjoin_nc sense_nc in_nc {join}

* charge into both inputs over 100 ns, and the test pulse on tp
iq_c in_c 0 pwl(0 0 {t_event} 0 {t_event+5n} {q_in/95n} {t_event+95n} {q_in/95n} {t_event+100n} 0)
iq_nc in_nc 0 pwl(0 0 {t_event} 0 {t_event+5n} {q_in/95n} {t_event+95n} {q_in/95n} {t_event+100n} 0)
vtp tp_drive 0 pwl(0 0 {t_event} 0 {t_event+20n} {-q_test/500f})
rtp tp_drive tp 50

* follower output resistance probe
iprobe_c out_c 0 dc 0
iprobe_nc out_nc 0 dc 0

.control
set wr_singlescale
set wr_vecnames

* operating point, then 1 uA more out of each follower
op
let in_c_volts = v(in_c)
print in_c_volts
let in_nc_volts = v(in_nc)
print in_nc_volts
let out_c_volts = v(out_c)
print out_c_volts
let out_nc_volts = v(out_nc)
print out_nc_volts
@GATES@
alter iprobe_c dc = 1u
alter iprobe_nc dc = 1u
op
let out_c_probed_volts = v(out_c)
print out_c_probed_volts
let out_nc_probed_volts = v(out_nc)
print out_nc_probed_volts
echo "probe_amps = 1e-6"
alter iprobe_c dc = 0
alter iprobe_nc dc = 0

* equal charge into the bare inputs and with the sensor joined
echo "charge = @CHARGE@"
alterparam q_in = @CHARGE@
reset
tran 1n 3u 0 4n
wrdata step_bare.txt v(xcsa.vo_c) v(xcsa.vo_nc) v(out_c) v(out_nc)
alterparam join = 1m
reset
tran 1n 3u 0 4n
wrdata step_sensor.txt v(xcsa.vo_c) v(xcsa.vo_nc) v(out_c) v(out_nc) v(diff)

* the same charge through both test capacitors, bare
echo "test_volts = @TEST_VOLTS@"
alterparam join = 1t
alterparam q_in = 0
alterparam q_test = @CHARGE@
alterparam test = 1
reset
tran 1n 3u 0 4n
wrdata step_test.txt v(xcsa.vo_c) v(xcsa.vo_nc)

* the smallest and largest charges into the bare inputs, for the gain's dependence on level
echo "charge_low = @CHARGE_LOW@"
echo "charge_high = @CHARGE_HIGH@"
alterparam q_test = 0
alterparam test = 0
alterparam q_in = @CHARGE_LOW@
reset
tran 1n 3u 0 4n
wrdata step_low.txt v(xcsa.vo_c) v(xcsa.vo_nc)
alterparam q_in = @CHARGE_HIGH@
reset
tran 1n 3u 0 4n
wrdata step_high.txt v(xcsa.vo_c) v(xcsa.vo_nc)

* a large step, where the reset runs at its full current
echo "large_charge = @LARGE@"
alterparam q_test = 0
alterparam test = 0
alterparam q_in = @LARGE@
reset
tran 20n 40u 0 100n
wrdata slew.txt v(xcsa.vo_c) v(xcsa.vo_nc) v(in_c) v(in_nc)

* a small step for the reset's decay
alterparam q_in = @SMALL@
reset
tran 100n @DECAY_STOP@ 0 500n
wrdata decay.txt v(xcsa.vo_c) v(xcsa.vo_nc)
.endc
.end
