# Gain drop on the extracted core

With 7.75 um capacitor units, the gain at G = 0 and tt read 7.92 mV/fC on the schematic and 7.27 mV/fC on the extracted core, 8.3% lower.

Cause: Magic's extraction adds a plate-to-plate fringe capacitance of 5.9 fF to each 7.75 um MIM unit (0.19 fF/um of perimeter), on top of the perimeter term that the kit's MIM model already carries. Four units put about 23 fF more across each Cf, and the routing adds about 10 fF more between the input and vo. A single unit extracted alone shows the 5.9 fF.

Fix: the units are 7.5 um, which centres the gain on the extracted core at 7.87 mV/fC at tt (6.98 at ss_cold, 8.89 at ff_hot, `signoff sim` of the gain bench with `--samples 0`). The schematic alone now reads 8.44 mV/fC at tt. The same fringe sits on every Cf and Ct unit of both chains, so it cancels in the residual and in G.
