# Follower fingers too long for the latch-up rule

The first layout drew the output follower Mfo as 48 fingers of 50 um, and Magic's DRC flagged 42 places where the p-diffusion lay more than 15 um from an n-tap (LU.3).

Cause: the guard ring sits only around the device, so the middle of a 50 um finger is 25 um from it.

Fix: Mfo is 96 fingers of 25 um, in the schematic and the layout, with the same total width of 2400 um.
