EMPRA noise at G = 0, split by device
.include fixture.spice
.param g_a=0 g_b=0 g_c=0 q_c=27f

* reference input for .noise, which needs one
vnoise noise_reference 0 dc 0 ac 1
rnoise noise_reference 0 1k

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
echo "charge = 27e-15"

* shaped peak of 27 fC
tran 5n 8u 0 20n
wrdata pulse_g0.txt v(shape)

* every generator's spectrum, as in the noise bench
* One summary point per frequency makes ngspice keep each device's own spectrum.
noise v(shape) vnoise dec 20 10 100meg 1
setplot previous
write noise_split.raw
.endc
.end
