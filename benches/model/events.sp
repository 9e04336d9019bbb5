EMPRA model against transistors, events outside the fit
@INCLUDES@
.include @FIXTURE@

.param cpg=0

* CPG event where cpg = 1: 10 fC common to both grids over 500 ns, then the
* electrons reach the collecting grid (27 fC in all) and leave the other
iq_c_cpg grid_c 0 pwl(0 0 {t_event} 0 {t_event+5n} {20n*cpg} {t_event+500n} {20n*cpg} {t_event+505n} 0
+ {t_event+510n} {17f/95n*cpg} {t_event+600n} {17f/95n*cpg} {t_event+605n} 0)
iq_nc_cpg grid_nc 0 pwl(0 0 {t_event} 0 {t_event+5n} {20n*cpg} {t_event+500n} {20n*cpg} {t_event+505n} 0
+ {t_event+510n} {-10f/95n*cpg} {t_event+600n} {-10f/95n*cpg} {t_event+605n} 0)

.save v(shape) v(trig)

.control
set wr_singlescale
set wr_vecnames

* threshold 35 mV above the baseline at G = 0, measured ahead of any event
alterparam g_a = 0
alterparam g_b = 0
alterparam g_c = 0
reset
tran 10n 1u
meas tran baseline avg v(shape) from=0.2u to=0.9u
let level = baseline + 0.035
set threshold = $&level
echo "threshold = $threshold"

@CASES@
.endc
.end
