# Model shaper stage 1 fitted to a ringing tail

After the difference stage gained its second-order fit, the model bench stopped at the shaper's first stage, which fitted a single CR only to 13.8% at tt. The fit had found a time constant of 22 ns with a gain of -451, against 1.00 us and -1.03 on the same traces before.

Cause: stage 1 is fitted only after the first 0.4 us, which leaves out the edge that its amplifier's bandwidth shapes. A CR much faster than that leaves almost nothing after the edge, and a huge gain on it then fits the tail of the difference output's ringing. The search over the time constant started at 10 ps and could settle in that false minimum once the ringing grew.

Fix: the search starts at half of the edge that is left out, 0.2 us, where a CR still leaves its tail inside the fitted window. On the same traces it returns 0.997 us and -1.028 with 0.015% residual.
