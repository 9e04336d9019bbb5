# Fine G network lagging the collecting leg

With branch c of the in_nc leg split into a fixed part and the R-2R ladder of gf, and the in_c leg left with its 8-unit branch c, 27 fC on both grids at G = 1 left a residual of 0.88% of the single-grid peak at tt without mismatch, against 0.08% before the change. G itself, from the test pulses, moved by only 0.05% (1.0010 at gf = 0000).

Cause: the fixed part (50 2/3 units in series) and the ladder carry about a fifth of the in_nc leg's current through strings of several hundred kOhm with about 9 fF of body capacitance per unit. Their response lags the 8-unit branch by some 90 ns (fixed part) and 10 to 60 ns (ladder legs), while the in_c leg's branch c lags by 2 ns. A lag d on a share s of one input leaves a bipolar residual of about 0.85 s d/tau on a CR-RC2 pulse of tau = 1 us, so the peaks still agree while c - nc does not stay flat.

Fix: the in_c leg's branch c is the same network, fixed part and ladder, with every switch on, so the two input legs lag alike by construction at every corner. The reference and feedback legs keep their 8-unit branch, because they lag alike. The residual returned to 0.081% and the G errors at 0.62 and 0.51 to -0.170% and -0.023% (matching bench at tt, `--samples 0`, against 0.081%, -0.164% and -0.018% before the fine G).
