# Difference amplifier inputs at different speeds

At G = 1 with no mismatch, 27 fC on both grids left a residual of 0.49% of the single-grid peak at tt, about half of the 3-sigma figure. The difference output showed a 2.7 mV spike while both CSA outputs rose together.

Cause: the feedback branches' switches sat at the inverting input, so their junction and overlap capacitance loaded that node while the non-inverting node carried none, and the two paths settled at different speeds.

Fix: the feedback switches sit at the output end of their strings, like the source-end switches of every other branch. The spike fell to 0.42 mV, the residual to 0.13%, and the main loop's phase margin rose by 4.5 degrees (matching and stability benches at tt, `--samples 0`).
