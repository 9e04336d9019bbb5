EMPRA model fit, difference amplifier, shaper and trigger
.include @HEADER@
.include @NETLIST@

.param t_event=1u step=0 vth_start=1.2 vth_stop=1.2 t_ramp_start=5u t_ramp_stop=95u

* the channel with its followers replaced by sources through their output resistance
xcsa vdd 0 in_c in_nc tp ten_c ten_nc idle_c idle_nc ib_c ib_nc irst_c irst_nc csa_pair
xdiff vdd 0 out_c out_nc ga gb gc gf0 gf1 gf2 gf3 vref ib_diff diff diffamp
xshaper vdd 0 diff vbl ib_sh shape shaper
xtrigger vdd 0 shape vth ib_cmp trig trigger
xbias vdd 0 ibias ib_c ib_nc irst_c irst_nc ib_diff ib_sh ib_cmp vref vbl bias
cshape shape 0 2p
ctrig trig 0 1p

* channel wire loads
@WIRES@

* supply and bench current
vdd vdd 0 @VDD@
iref vdd ibias 10u
rref ibias 0 100meg
cref ibias 0 1p

* idle pins of the pair
vtp tp 0 0
vten ten 0 0
rten_c ten ten_c 1k
rten_nc ten ten_nc 1k

* followers, the collecting one stepping by step at t_event
vsource_c source_c 0 dc @SOURCE_C@
vstep_c stepped_c source_c pwl(0 0 {t_event} 0 {t_event+20n} {step})
rfollower_c stepped_c out_c @R_C@
vsource_nc source_nc 0 dc @SOURCE_NC@
rfollower_nc source_nc out_nc @R_NC@

* G pins and threshold through their drivers
vga ga_drive 0 dc @VDD@
rga ga_drive ga 1k
vgb gb_drive 0 dc @VDD@
rgb gb_drive gb 1k
vgc gc_drive 0 dc @VDD@
rgc gc_drive gc 1k
vgf0 gf0_drive 0 dc 0
rgf0 gf0_drive gf0 1k
vgf1 gf1_drive 0 dc 0
rgf1 gf1_drive gf1 1k
vgf2 gf2_drive 0 dc 0
rgf2 gf2_drive gf2 1k
vgf3 gf3_drive 0 dc 0
rgf3 gf3_drive gf3 1k
vvth vth_drive 0 pwl(0 {vth_start} {t_ramp_start} {vth_start} {t_ramp_stop} {vth_stop})
rvth vth_drive vth 1k

.control
set wr_singlescale
set wr_vecnames

* DC gains at each setting, each source moved by 10 mV in turn
@SETTINGS@
alter vga dc = @VDD@
alter vgb dc = @VDD@
alter vgc dc = @VDD@

* baseline at G = 1, and the threshold 35 mV above it
op
let baseline = v(shape)
print baseline
set base = $&baseline
let level = v(shape) + 0.035
set threshold = $&level
let level = v(shape) + 0.015
set top = $&level
let level = v(shape) - 0.015
set bottom = $&level

* step of the collecting source at G = 1
echo "step_volts = @STEP@"
alterparam step = @STEP@
alterparam vth_start = $threshold
alterparam vth_stop = $threshold
reset
tran 2n 14u 0 10n
wrdata step.txt v(out_c) v(diff) v(xshaper.o1) v(shape) v(vth) v(trig)

* Small steps, whose pulses cross the threshold slowly, are sized from the large step's
* own peak so that a block slip that moves the shaper's gain still leaves them firing.
meas tran top_volts max v(shape) from=1u to=14u
let level = @STEP@ * @SMALL_PEAK@ / (top_volts - $base)
set small_step = $&level
let level = @STEP@ * @MIDDLE_PEAK@ / (top_volts - $base)
set middle_step = $&level
alterparam step = $small_step
reset
tran 2n 4u 0 10n
wrdata trigger_small.txt v(shape) v(vth) v(trig)
alterparam step = $middle_step
reset
tran 2n 4u 0 10n
wrdata trigger_middle.txt v(shape) v(vth) v(trig)

* threshold ramped down through the baseline
alterparam step = 0
alterparam vth_start = $top
alterparam vth_stop = $bottom
reset
tran 50n 100u 0 50n
wrdata ramp.txt v(vth) v(shape) v(trig)
.endc
.end
