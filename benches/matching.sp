EMPRA matching of the two chains
.include fixture.spice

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
