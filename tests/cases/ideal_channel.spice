* Ideal cells for the model bench's own decks, written for tests/test_model.py
* Each charge amplifier is a voltage gain of exactly 16,700 with Cf = 500 fF,
* 17 pF of its own at the input and a 500 fF test capacitor behind its enable.

.subckt csa_pair vdd vss in_c in_nc tp ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc
vrest_c rest_c vss 0.55
ea_c vo_c vss rest_c in_c 16700
cf_c in_c vo_c 500f
rf_c in_c vo_c 10g
cin_c in_c vss 17p
btest_c plate_c vss v = v(ten_c) > 0.9 ? v(tp) : 0
ct_c in_c plate_c 500f
efollower_c drive_c vss vo_c vss 1
rfollower_c drive_c out_c 1k
rib_c ib_c vss 100k
rirst_c irst_c vss 100k

vrest_nc rest_nc vss 0.55
ea_nc vo_nc vss rest_nc in_nc 16700
cf_nc in_nc vo_nc 500f
rf_nc in_nc vo_nc 10g
cin_nc in_nc vss 17p
btest_nc plate_nc vss v = v(ten_nc) > 0.9 ? v(tp) : 0
ct_nc in_nc plate_nc 500f
efollower_nc drive_nc vss vo_nc vss 1
rfollower_nc drive_nc out_nc 1k
rib_nc ib_nc vss 100k
rirst_nc irst_nc vss 100k
.ends csa_pair

.subckt diffamp vdd vss in_c in_nc ga gb gc gf0 gf1 gf2 gf3 vref ib out
rin_c in_c vss 100k
rin_nc in_nc vss 100k
rib ib vss 100k
eout out vss in_c in_nc 1
.ends diffamp

.subckt shaper vdd vss in vbl ib out
rib ib vss 100k
eout out vbl in vss 1
.ends shaper

.subckt trigger vdd vss in vth ib out
rib ib vss 100k
eout out vss in vth 1
.ends trigger

.subckt bias vdd vss ibias ib_c ib_nc irst_c irst_nc ib_diff ib_sh ib_cmp vref vbl
rin ibias vss 10k
vref vref vss 1.0
vbl vbl vss 0.45
.ends bias
