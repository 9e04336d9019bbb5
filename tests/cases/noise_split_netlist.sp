* noise split test deck, written by hand in the form of a run with an extracted core
.include cells.spice
.subckt empra vdd vss in_c in_nc ga ibias shape
xcsa vdd vss in_c in_nc out_c out_nc irst_c irst_nc csa_pair
xdiff vdd vss out_c out_nc ga diff diffamp
xshaper diff shape vss shaper
xbias vdd vss ibias irst_c irst_nc bias
xtrigger vdd vss shape trig trigger
cwire_in_c in_c vss 60f
.ends empra

.subckt sensor grid_c grid_nc in_c in_nc
rb_c grid_c 0 22meg
rb_nc grid_nc 0 22meg
cc_c grid_c in_c 1n
cc_nc grid_nc in_nc 1n
ibulk_c 0 bulk_c 6n
dbulk_c bulk_c sense_c shot
vsense_c sense_c 0 0
fbulk_c grid_c 0 vsense_c 1
ibulk_nc 0 bulk_nc 6n
dbulk_nc bulk_nc sense_nc shot
vsense_nc sense_nc 0 0
fbulk_nc grid_nc 0 vsense_nc 1
.model shot d is=1e-14 n=1
.ends sensor

* the core as the extraction names it
.subckt csa_pair vdd vss in_c in_nc out_c out_nc irst_c irst_nc
X0 vss in_c fold_c vss sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=8.7 ps=60.29 w=60 l=1.5
X1 fold_c in_c vss vss sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=8.7 ps=60.29
+ w=60 l=1.5
X2 in_c irst_c vo_c vo_c sky130_fd_pr__pfet_01v8_lvt w=2 l=16
X3 vo_c irst_c irst_c vo_c sky130_fd_pr__pfet_01v8_lvt w=10 l=16
X4 fold_c pbs_c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2
X5 vss in_nc fold_nc vss sky130_fd_pr__nfet_01v8 w=60 l=1.5
X6 in_nc irst_nc vo_nc vo_nc sky130_fd_pr__pfet_01v8_lvt w=2 l=16
X7 fold_nc in_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 in_c vo_c 2.9e-14
.ends

.subckt diffamp vdd vss in_c in_nc ga out
XRc_a1 in_c out vss sky130_fd_pr__res_high_po W=0.69 L=44 mult=1 m=1
XMinv_ga_n ga_b ga vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

.subckt shaper in out vss
XR3 in out vss sky130_fd_pr__res_high_po W=0.69 L=4
.ends

.subckt bias vdd vss ibias irst_c irst_nc
XMNc irst_c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8
.ends

.subckt trigger vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends

xchannel vdd 0 in_c in_nc ga ibias shape empra
xsensor grid_c grid_nc in_c in_nc sensor
vdd vdd 0 {vdd}
rga ga_drive ga 1k
vnoise noise_reference 0 dc 0 ac 1

.control
noise v(shape) vnoise dec 20 10 100meg 1
setplot previous
write noise_split.raw
.endc
.end
