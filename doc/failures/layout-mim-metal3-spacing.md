# Capacitor array lines too close to the bottom plates

The metal 3 lines that collect the units' plates ran in 6 um gaps between the columns, 0.55 um from the bottom plates, and the kit's rules flagged capm.11 (1.34 um from a MIM to unrelated metal 3) and capm.2b_a (1.2 um from a bottom plate to metal 3). The metal 3 landing under the feedback capacitor Cc broke the same rules.

Cause: the plan spaced the lines for the plain metal 3 rules.

Fix: the gaps are 7 um, the first line sits 1.4 um from the plate, and Cc's top-plate drop lands 1.8 um from its plate.
