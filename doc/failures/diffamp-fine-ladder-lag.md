# Fine G network lagging the other legs

With branch c of the in_nc leg split into a fixed part and the R-2R ladder of gf, and the other three legs left with their 8-unit branch c, 27 fC on both grids at G = 1 left a residual of 0.88% of the single-grid peak at tt without mismatch, against 0.08% before the change. G itself, from the test pulses, moved by only 0.05% (1.0010 at gf = 0000).

Cause: the fixed part (50 2/3 units in series) and the ladder carry about a fifth of the leg's current through strings of several hundred kOhm with about 9 fF of body capacitance per unit. Their response lags the 8-unit branch by some 90 ns (fixed part) and 10 to 60 ns (ladder legs), while the 8-unit branch lags by 2 ns. A lag d on a share s of one input leaves a bipolar residual of about 0.85 s d/tau on a CR-RC2 pulse of tau = 1 us, so the peaks still agree while c - nc does not stay flat.

A first fix gave the in_c leg the same network with every switch on. The residual returned to 0.081%, but the model bench then stopped at its fit of the difference amplifier: the step from out_c to diff fitted one pole only to 5.4%, against the bench's 5%. The in_c leg and the reference leg now formed a divider of unequal admittances at inp, which put the network's lag into the step.

Fix: all four legs carry the same branch c, the in_c, reference and feedback copies with every switch on (the feedback copy's switches at out). Each divider is then a ratio of equal admittances, so the lag cancels at G = 1 and in the step from either input, and only the fine codes' steered legs keep a small lag of their own.

The strings still lag inside the loop, where the feedback copy sits. The main loop's phase margin fell from 62.2 to 50.0 degrees at tt, and the difference output overshot a 50 mV step by 17%. Cmain_comp grew from 3.9 to 5.6 pF (53 x 53 um), which brought the crossover from 3.1 to 2.4 MHz and the margin back to 59.4 degrees (stability bench at tt, `--samples 0`). A 7.4 pF capacitor gave 65.8 degrees, and was left out because it slows the slew of the difference output at 100 fC.

The model bench's one-pole fit of the difference stage could not follow this step: the strings delay its start by some 25 ns, and the fit left 6.1% at 5.6 pF (7.4 pF gives 5.6%, 3.9 pF gives 6.7%) against its bound of 5%. The model's difference stage is now a second-order lag, which fits the same step to 0.43% (model-difference-stage-order).
