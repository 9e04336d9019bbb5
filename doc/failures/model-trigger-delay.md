# Model trigger delay against overdrive

The transistors' comparator fires 243, 190 and 157 ns after its input crosses the trip point, for shaped steps whose overdrive peaks at 11.5, 29 and about 50 mV at tt, so the delay falls roughly as one over the square root of the input's slope. The first model of that delay, a single-pole stage of limited swing in front of the decision, matched at most one of the two slow crossings: at its best pole and swing it fired 31 ns early on the smallest step and 22 ns late on the next.

Cause: a linear pole gives nearly the same delay for any slope, and a stage limited at its input gives a slew of fixed rate, so neither depends on the overdrive strongly enough. The comparator's first stage sits at its limit before the crossing and then recovers at a rate set by the overdrive, which is an integral of the input over time.

Fix: the model's trigger is a one-pole lag into an integrator that limits at 1 mV input-referred, whose drive fades only on the side that it is pushed to, so that it leaves its limit at the rate of the overdrive. The offset, the lag and the integration time are fitted together to the firing times of three shaped steps and of the slow threshold ramp, because the ramp's trip point holds the comparator's lag too. At tt the fit gives a lag of 38.1 ns, an integration time of 933 ns and an offset of -0.53 mV, with 1.7 ns rms over the four runs, and the model fires 1.5 ns early on 8 fC.
