# Input gate stub against a capacitor line

Metal 2 spacing failed in the X channel, where the gate stub of one input segment ran 0.31 um from the stub of a capacitor array line.

Cause: the gate stub left from the segment's side, at a position fixed by the segment's place in the ABBA row, which fell under a gap of the capacitor array.

Fix: a gate that leaves upward does so over the middle of a finger, clear of every line of the array above it.
