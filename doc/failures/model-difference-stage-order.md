# Model difference stage of one pole

With the fine G network in every leg of the difference amplifier, the model bench stopped at its fit of the difference stage. The step from out_c to diff fitted a single pole only to 6.1% at tt, against the bench's bound of 5%, so no model figure could be measured.

Cause: the difference amplifier never was a single pole. Its closed-loop step already overshot by about 6% with a phase margin near 61 degrees, and the one-pole fit left 4.5%, close to the bound. The network's strings delay the start of the step by some 25 ns and the larger compensation capacitor slows it, so the overshoot grew to 8.5% and the fit left 6.1%.

Fix: each path of the model's difference stage is a second-order lag, tau² y'' + 2·damping·tau·y' + y = a·v, with tau and the damping fitted to the same step and the nc path's skew added to its tau. At tt the fit leaves 0.43% (tau 48 ns, damping 0.61), and 0.17% on the step of the channel before the fine G. The lag is computed by the exact transition of its two states over each step of a uniform grid, and tested against the closed-form step responses.
