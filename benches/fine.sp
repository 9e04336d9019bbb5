EMPRA fine G on the shaped pulse
.include fixture.spice

* save only the shaped output
.save v(shape)

.control
set wr_singlescale
set wr_vecnames

* Each code takes 27 fC through each test capacitor in turn, with a quiet twin
* for each pulse run, as the matching bench does, at ga gb gc = 111.

* gf = 0
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f0_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f0_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f0_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f0_nc.txt v(shape)

* gf = 1
alterparam g_f0 = 1
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f1_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f1_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f1_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f1_nc.txt v(shape)

* gf = 5
alterparam g_f2 = 1
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f5_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f5_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f5_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f5_nc.txt v(shape)

* gf = 10
alterparam g_f0 = 0
alterparam g_f1 = 1
alterparam g_f2 = 0
alterparam g_f3 = 1
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f10_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f10_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f10_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f10_nc.txt v(shape)

* gf = 15
alterparam g_f0 = 1
alterparam g_f2 = 1
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f15_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f15_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_f15_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata f15_nc.txt v(shape)
.endc
.end
