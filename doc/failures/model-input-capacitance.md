# Model input capacitance from the rise times

The model's first fit took the charge amplifier's own input capacitance from the ratio of the closed-loop rise times with and without the sensor (23.1 and 31.1 ns at tt). It gave 65.5 pF, where the input devices' gate capacitance at the operating point is 16.4 pF.

Cause: the rise time is not C_T/(Cf·GBW) alone. The amplifier's second pole and the follower add a delay that does not scale with the input capacitance, and the fit put all of it on C_T.

Fix: the input capacitance is the sum of the input devices' gate capacitance (read from the operating point), the extracted wiring at the input and the channel's wire load. The rise time with the sensor sets only the model's pole. The gain and Cf still come from the two charge steps, where the input capacitance enters only divided by the loop gain.
