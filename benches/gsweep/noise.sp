EMPRA noise at each code of the G sweep
.include @FIXTURE@
.param q_c=@CHARGE@

* reference input for .noise, which needs one
vnoise noise_reference 0 dc 0 ac 1
rnoise noise_reference 0 1k

.control
set wr_singlescale
set wr_vecnames
echo "charge = @CHARGE@"

* signal and noise at every code, as in the noise bench
@RUNS@
.endc
.end
