# G sweep counted whole bins at the FWHM's edges

The known-answer test of the line reader found 79% of a Gaussian's events inside its FWHM, against 76.1%.

Cause: the share was summed over every histogram bin whose centre lay between the two half-maximum crossings, so each edge could gain or lose up to half a bin at half height. With six bins per sigma that is about 1.5% at each edge.

Fix: the share and the centroid are integrated by the trapezoid rule from the crossings themselves, with the line interpolated there, and the bins are a tenth of sigma. The test then reads 76.1% for a Gaussian and matches the closed form of a box in a Gaussian blur within 0.5%. The first full run of `make gsweep` had used the old reader. The figures in the generated table come from the run after the fix.
