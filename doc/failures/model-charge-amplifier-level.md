# Model reading high on small charges

The first model_events run put the model 1.46% high on 2 fC and 1.00% low on 100 fC at ff_hot, against the transistors' shaped peaks at G = 0, and 0.73% high and 0.70% low at tt. Its errors fell steadily with the charge, so the model's gain did not follow the channel's over the range.

Cause: the transistors' charge amplifier is not linear at the level of a percent. Bare steps into the core at tt read 1.946, 1.955, 1.968 and 1.974 mV/fC at 2, 8, 27 and 100 fC, 1.4% apart, while the model's amplifier was linear with Cf fitted at 27 fC. The reset was checked as the cause first and is not it: after each step the core's droop follows the model's tanh law within 0.1% of the step up to 6 us, at every charge.

Fix: the model's feedback charge is Cf·v + cx·vx·tanh(v/vx), with Cf, cx and vx fitted to bare steps of 2, 27 and 100 fC in the model bench's charge amplifier deck. At tt the fit gives Cf = 506.7 fF, cx = 6.9 fF and vx = 12.7 mV, and the 8 fC step, which the fit does not use, reads back within 0.1 fF. The errors at ff_hot became -0.42% at 2 fC and -0.71% at 100 fC, and at tt -0.26% and -0.51%.
