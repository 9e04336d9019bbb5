EMPRA charge-amplifier pair, chain match
.include sensor.spice

* the pair alone, so that the row stands on its extracted netlist
xcsa vdd 0 in_c in_nc tp ten ten out_c out_nc ib_c ib_nc irst_c irst_nc csa_pair
xsensor grid_c grid_nc in_c in_nc sensor

vdd vdd 0 {vdd}

* bias pins, each the bias cell's output as a current with its output resistance
* The levels come from one run at tt (signoff sim, --samples 0, on commit 676227e) of
* this bench's earlier form, which held the bias cell and the difference network as
* schematics, with meters at these four pins and a second bias cell whose pins were held
* there and raised by 10 mV: 9.930 uA at 0.609 V and 1.333 MOhm at each ib pin, 1.173 nA
* at 0.315 V and 7.24 GOhm at each irst pin. Each source is that current less what its
* resistor takes to ground at the pin's level.
iib_c ib_c 0 9.473u
rib_c ib_c 0 1.333meg
iib_nc ib_nc 0 9.473u
rib_nc ib_nc 0 1.333meg
ireset_c irst_c 0 1.1294n
rreset_c irst_c 0 7.24g
ireset_nc irst_nc 0 1.1294n
rreset_nc irst_nc 0 7.24g

* difference network input at G = 1, in its own res_high_po units
* Each output sees its three strings into the amplifier's input node, and that node's
* three matching strings to the reference. On the nc side these are the feedback
* strings, whose far end (the difference output) stays at vref while the steps cancel.
* The steering switches, sized with their strings and equal on both sides, are left out.
.subckt unit_string6 a b
xr1 a n1 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr2 n1 n2 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr3 n2 n3 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr4 n3 n4 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr5 n4 n5 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr6 n5 b 0 sky130_fd_pr__res_high_po w=0.69 l=44
.ends unit_string6

.subckt unit_string8 a b
xr1 a n1 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr2 n1 n2 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr3 n2 n3 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr4 n3 n4 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr5 n4 n5 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr6 n5 n6 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr7 n6 n7 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr8 n7 b 0 sky130_fd_pr__res_high_po w=0.69 l=44
.ends unit_string8

.subckt unit_string28 a b
xr1 a n1 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr2 n1 n2 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr3 n2 n3 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr4 n3 n4 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr5 n4 n5 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr6 n5 n6 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr7 n6 n7 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr8 n7 n8 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr9 n8 n9 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr10 n9 n10 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr11 n10 n11 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr12 n11 n12 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr13 n12 n13 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr14 n13 n14 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr15 n14 n15 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr16 n15 n16 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr17 n16 n17 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr18 n17 n18 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr19 n18 n19 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr20 n19 n20 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr21 n20 n21 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr22 n21 n22 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr23 n22 n23 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr24 n23 n24 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr25 n24 n25 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr26 n25 n26 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr27 n26 n27 0 sky130_fd_pr__res_high_po w=0.69 l=44
xr28 n27 b 0 sky130_fd_pr__res_high_po w=0.69 l=44
.ends unit_string28

* strings a, b and c in parallel
.subckt unit_branch a b
xa a b unit_string6
xb a b unit_string28
xc a b unit_string8
.ends unit_branch

xload_c out_c inp unit_branch
xload_ref inp ref unit_branch
xload_nc out_nc inn unit_branch
xload_fb inn ref unit_branch

* reference at the bias cell's vref at tt (0.912 V in the same run), through the
* reference buffer's output resistance
vref ref_drive 0 0.912
rref ref_drive ref 100

* estimated wire loads, as in the channel
cwire_in_c in_c 0 60f
cwire_in_nc in_nc 0 60f
cwire_inputs in_c in_nc 5f
cwire_out_c out_c 0 80f
cwire_out_nc out_nc 0 80f
cwire_irst_c irst_c 0 40f
cwire_irst_nc irst_nc 0 40f
cwire_ib_c ib_c 0 60f
cwire_ib_nc ib_nc 0 60f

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
