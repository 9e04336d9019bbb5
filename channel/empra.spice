* EMPRA channel

.subckt empra vdd vss in_c in_nc tp ten_c ten_nc ga gb gc gf0 gf1 gf2 gf3 vth ibias shape trig

* charge amplifiers
xcsa vdd vss in_c in_nc tp ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc csa_pair

* difference with relative gain
xdiff vdd vss out_c out_nc ga gb gc gf0 gf1 gf2 gf3 vref ib_diff diff diffamp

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
.ends empra
