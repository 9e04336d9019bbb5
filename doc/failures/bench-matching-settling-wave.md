# Settling wave at the start of each matching transient

The G errors of the matching bench moved by up to 0.14% from sample to sample in a way that the split of the error into its terms did not follow.

Cause: each transient starts with a small settling of the core and difference outputs in its first 200 ns after the operating point. In sample 1 at tt, vo_c fell by 73 uV and the difference output by 46 uV. The shaper turns that into a slow wave, which at tt without mismatch is -50 uV at the pulse's peak time and drifts by about -45 uV across the quiet window (0.2 to 0.9 us), so the baseline taken there is off as well. A tighter tolerance (reltol 1e-5 in the bench) left the figures unchanged, so it is not the operating point's tolerance. A pulse run and a run with the same switches and no charge agree to better than 0.01 uV up to the event, so the wave belongs to the start of the transient and not to the pulse.

Fix: every pulse run of the matching bench has a quiet twin with the same switches and no charge, whose shaped output is subtracted before the excursions are measured. The bench runs eleven transients in place of six, about 34 s of CPU a sample at tt against 23 s. At tt without mismatch the G error at 0.62 moved from -0.10% to -0.16% (`signoff sim` of the matching bench, `--samples 0`), and the sign-off run's 3-sigma bounds of the G errors and the residual moved by up to 0.11%.
