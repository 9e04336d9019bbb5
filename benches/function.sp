EMPRA CPG event at G = 1
.include fixture.spice

* induced charge: 10 fC common to both grids over 500 ns, then the electrons
* reach the collecting grid (27 fC in all) and leave the other (back to 0)
iq_c_cpg grid_c 0 pwl(0 0 {t_event} 0 {t_event+5n} 20n {t_event+500n} 20n {t_event+505n} 0
+ {t_event+510n} {17f/95n} {t_event+600n} {17f/95n} {t_event+605n} 0)
iq_nc_cpg grid_nc 0 pwl(0 0 {t_event} 0 {t_event+5n} 20n {t_event+500n} 20n {t_event+505n} 0
+ {t_event+510n} {-10f/95n} {t_event+600n} {-10f/95n} {t_event+605n} 0)

.control
set wr_singlescale
set wr_vecnames

* set the threshold 35 mV above the baseline, measured ahead of the event
tran 10n 1u
meas tran baseline avg v(shape) from=0.2u to=0.9u
let threshold = baseline + 0.035
alterparam vth_start = $&threshold
alterparam vth_stop = $&threshold
reset

tran 5n 8u 0 20n
wrdata function.txt v(shape) v(trig)
.endc
.end
