EMPRA noise at each code
.include fixture.spice
.param q_c=27f

* reference input for .noise, which needs one
vnoise noise_reference 0 dc 0 ac 1
rnoise noise_reference 0 1k

.control
set wr_singlescale
set wr_vecnames
echo "charge = 27e-15"

* ga gb gc = 000
alterparam g_a = 0
alterparam g_b = 0
alterparam g_c = 0
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c000.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
* the spectrum is the plot before the integrated one
setplot previous
wrdata noise_c000.txt onoise_spectrum

* ga gb gc = 010
alterparam g_a = 0
alterparam g_b = 1
alterparam g_c = 0
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c010.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c010.txt onoise_spectrum

* ga gb gc = 001
alterparam g_a = 0
alterparam g_b = 0
alterparam g_c = 1
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c001.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c001.txt onoise_spectrum

* ga gb gc = 011
alterparam g_a = 0
alterparam g_b = 1
alterparam g_c = 1
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c011.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c011.txt onoise_spectrum

* ga gb gc = 100
alterparam g_a = 1
alterparam g_b = 0
alterparam g_c = 0
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c100.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c100.txt onoise_spectrum

* ga gb gc = 110
alterparam g_a = 1
alterparam g_b = 1
alterparam g_c = 0
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c110.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c110.txt onoise_spectrum

* ga gb gc = 101
alterparam g_a = 1
alterparam g_b = 0
alterparam g_c = 1
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c101.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c101.txt onoise_spectrum

* ga gb gc = 111
alterparam g_a = 1
alterparam g_b = 1
alterparam g_c = 1
alterparam g_f0 = 0
alterparam g_f1 = 0
alterparam g_f2 = 0
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_c111.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_c111.txt onoise_spectrum

* ga gb gc = 111, gf = 5
alterparam g_a = 1
alterparam g_b = 1
alterparam g_c = 1
alterparam g_f0 = 1
alterparam g_f1 = 0
alterparam g_f2 = 1
alterparam g_f3 = 0
reset
tran 5n 8u 0 20n
wrdata pulse_f5.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_f5.txt onoise_spectrum

* ga gb gc = 111, gf = 10
alterparam g_a = 1
alterparam g_b = 1
alterparam g_c = 1
alterparam g_f0 = 0
alterparam g_f1 = 1
alterparam g_f2 = 0
alterparam g_f3 = 1
reset
tran 5n 8u 0 20n
wrdata pulse_f10.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_f10.txt onoise_spectrum

* ga gb gc = 111, gf = 15
alterparam g_a = 1
alterparam g_b = 1
alterparam g_c = 1
alterparam g_f0 = 1
alterparam g_f1 = 1
alterparam g_f2 = 1
alterparam g_f3 = 1
reset
tran 5n 8u 0 20n
wrdata pulse_f15.txt v(shape)
noise v(shape) vnoise dec 20 10 100meg
setplot previous
wrdata noise_f15.txt onoise_spectrum
.endc
.end
