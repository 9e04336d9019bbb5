# Supply shorted to the test pulse in the corridor

After the X channel of the centre gained a vss track, LVS reported the ports vdd and tp shorted.

Cause: the centre's channels and the chains' channels both run their tracks out to the corridors. The X channel's tp track and the c2 channel's vdd track then lay at the same height and overlapped where both reached the corridor.

Fix: the chains' channels sit at heights that are clear of the centre's channels, so no two tracks can meet in a corridor.
