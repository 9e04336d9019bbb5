# Relative gain off by 3% on the extracted core

The first extracted core gave G errors of -2.97% at 0.62 and -3.29% at 0.51 at tt with no mismatch, against -0.25% and -0.11% on the schematic.

Cause: the X channel under the capacitor array ran the test pulse track next to in_c, and vo_c next to in_nc, for about 120 um. The test pulse step coupled about 7 fF into in_c whichever chain was enabled, and chain c's output coupled into chain nc's input, so each test injection also reached the other chain.

Fix: the X channel's tracks are ordered so that each input has only vdd or vss beside it, the test pulse crosses the centre in the bottom channel under the input block, and each gap of the capacitor array has a vss line between the output and test lines and the input lines.
