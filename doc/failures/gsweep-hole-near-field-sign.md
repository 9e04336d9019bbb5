# G sweep's hole charge had the wrong sign near the anode

The first PWL currents of the G sweep held up to 84% of an event's charge more or less than the closed form gave for the same carriers. At the anode (depth 1) the closed form put -52,400 pairs on the collecting grid, while the holes, which leave the anode and cross the grids' near field, must induce a positive charge there.

Cause: the near-field term of the induced charge was integrated with the carrier's direction in its scale factor as well as in its exponent. A hole moves toward lower z, but its charge has the opposite sign to an electron's, so its current i = q·v·dphi/dz takes the speed's magnitude and the direction belongs only in the path z(t).

Fix: the scale factor uses the speed alone. The trapezoid charge of every PWL then agrees with the closed form within 7e-4 of the event's charge at all 49 depths, both near fields and all four mu·tau (measured by running empra/cpg.py's currents over the sweep's depths).

A second error of 6.6e-4 at depths 0.95 and 0.975 came from a hole sample that fell inside the 40 ps ramp which ends the electrons' current. Samples within a ramp of another carrier's arrival are now dropped, and the worst error is 3e-5.
