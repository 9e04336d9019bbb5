EMPRA relative gain of each network branch
.include fixture.spice

* save only the shaped output
.save v(shape)

.control
set wr_singlescale
set wr_vecnames

* G is linear in the steered conductance, so each branch is measured once, by an
* AC step of tp through each test capacitor in turn with that branch alone at
* in_nc. The shaped pulse is read at 112.5 kHz, where a pure delay lowers the real
* part of a response as much as it lowers the peak of a 2 us CR-RC2 pulse. The
* AC magnitude of tp is set after every reset, which reads the deck afresh.

* every branch at the reference
alterparam g_a = 0
alterparam g_b = 0
alterparam g_c = 0
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c000_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c000_nc.txt v(shape)

* branch a
alterparam g_a = 1
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c100_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c100_nc.txt v(shape)

* branch b
alterparam g_a = 0
alterparam g_b = 1
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c010_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c010_nc.txt v(shape)

* the fixed part of branch c, every gf leg at the reference
alterparam g_b = 0
alterparam g_c = 1
alterparam g_f0 = 1
alterparam g_f1 = 1
alterparam g_f2 = 1
alterparam g_f3 = 1
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f15_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f15_nc.txt v(shape)

* each gf leg on top of the fixed part
alterparam g_f3 = 0
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f7_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f7_nc.txt v(shape)

alterparam g_f3 = 1
alterparam g_f2 = 0
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f11_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f11_nc.txt v(shape)

alterparam g_f2 = 1
alterparam g_f1 = 0
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f13_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f13_nc.txt v(shape)

alterparam g_f1 = 1
alterparam g_f0 = 0
alterparam test_nc = 0
alterparam test_c = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f14_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
reset
alter @vtp[acmag] = 1
ac lin 3 100k 125k
wrdata ac_c001_f14_nc.txt v(shape)

* Three codes are also measured directly, as the matching bench measures G:
* 27 fC through each test capacitor in turn, each pulse run with a quiet twin.

* ga gb gc = 110
alterparam g_a = 1
alterparam g_b = 1
alterparam g_c = 0
alterparam g_f0 = 0
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_c110_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata c110_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_c110_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata c110_nc.txt v(shape)

* ga gb gc = 111, gf = 5
alterparam g_c = 1
alterparam g_f0 = 1
alterparam g_f1 = 0
alterparam g_f2 = 1
alterparam g_f3 = 0
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_c111_f5_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata c111_f5_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_c111_f5_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata c111_f5_nc.txt v(shape)

* ga gb gc = 111, gf = 15
alterparam g_f1 = 1
alterparam g_f3 = 1
alterparam test_nc = 0
alterparam test_c = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_c111_f15_c.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata c111_f15_c.txt v(shape)
alterparam test_c = 0
alterparam test_nc = 1
alterparam q_test = 0
reset
tran 5n 8u 0 20n
wrdata quiet_c111_f15_nc.txt v(shape)
alterparam q_test = 27f
reset
tran 5n 8u 0 20n
wrdata c111_f15_nc.txt v(shape)
.endc
.end
