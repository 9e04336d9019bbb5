# Chain mismatch from the filtered source gate

With the test pulse fixed, the chain-match bench gave -1.82% at tt with no mismatch, and the residual at G = 1 rose to -1.78%.

Cause: the gate of the 340 uA fold source, pbs, is held through a 0.6 GOhm subthreshold resistor, so a few fF from a moving node shift its current. In chain c the pbs track and stub ran beside the follower's output for the width of the source device, and coupled 6.8 fF to out_c, against 0.4 fF in chain nc. Chain nc was a copy of chain c moved across the axis, not its mirror image, so every stub sat on the other side of its device.

Fix: chain nc is drawn as the mirror image of chain c, stubs included, and the pbs and nbs tracks have only supplies or low-impedance bias lines beside them. The chain-match bench then gave -0.05% at tt, and the residual 0.08%.
