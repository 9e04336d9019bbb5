# Settling wave in the mismatch samples of the matching bench

With the split of the G error printed beside it, the sum of the four terms followed the shaped G error within 0.05% without mismatch, but missed it by up to 0.13% in mismatch samples at tt.

Cause: in a mismatch sample each transient starts with a small step of its own at the core outputs. A quiet transient of sample 1 at tt (G = 0.62, no charge) showed vo_c falling by 73 uV in the first 100 ns after the operating point, and 65 uV in sample 2. The shaper turns that into a wave of -113 uV and -44 uV at the pulse's peak time, which the baseline taken before the event does not remove. A tighter tolerance (reltol 1e-5 in the bench) left the figures unchanged, so it is not the operating point's tolerance.

Fix: every pulse run of the matching bench has a quiet twin with the same switches and no charge, whose shaped output is subtracted before the excursions are measured. The bench has eleven transients in place of six (34 s of CPU a sample at tt, against about 23 s). In the same two samples at tt the sum now follows the G error within 0.044% (`signoff sim` of the matching bench with `--samples 2`), and the G errors moved by up to 0.14%.
