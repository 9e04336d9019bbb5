EMPRA charge-amplifier pair, chain match
.include sensor.spice

* pair, its bias and the difference network it drives, at G = 1
xcsa vdd 0 in_c in_nc tp ten ten out_c out_nc ib_c ib_nc irst_c irst_nc csa_pair
xbias vdd 0 ibias ib_c ib_nc irst_c irst_nc ib_diff ib_sh ib_cmp vref vbl bias
xdiff vdd 0 out_c out_nc vdd vdd vdd vref ib_diff diff diffamp
xsensor grid_c grid_nc in_c in_nc sensor

* shaper and trigger bias inputs, each a 5 to 10 uA sink into its pfet diode
rsh vdd ib_sh 50k
rcmp vdd ib_cmp 50k

* estimated wire loads, as in the channel
cwire_in_c in_c 0 60f
cwire_in_nc in_nc 0 60f
cwire_out_c out_c 0 80f
cwire_out_nc out_nc 0 80f
cwire_diff diff 0 40f

vdd vdd 0 {vdd}
iref vdd ibias 10u
rref ibias 0 100meg
cref ibias 0 1p

* test pulse pin at rest, enables off
rtp tp 0 50
rten ten 0 1k

* 27 fC out of both grids in 100 ns
iq_c grid_c 0 pwl(0 0 1u 0 1.005u 284.2n 1.095u 284.2n 1.1u 0)
iq_nc grid_nc 0 pwl(0 0 1u 0 1.005u 284.2n 1.095u 284.2n 1.1u 0)

.control
tran 5n 4u 0 10n
meas tran c_before find v(out_c) at=0.95u
meas tran nc_before find v(out_nc) at=0.95u
meas tran c_after find v(out_c) at=3u
meas tran nc_after find v(out_nc) at=3u
let step_c_mv = 1000 * (c_after - c_before)
let step_nc_mv = 1000 * (nc_after - nc_before)
let gain_mismatch_pct = 100 * (step_c_mv - step_nc_mv) / step_c_mv
print step_c_mv step_nc_mv gain_mismatch_pct
.endc
.end
