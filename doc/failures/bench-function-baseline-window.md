# Function bench threshold set on the rising pulse

The function bench set the trigger threshold 35 mV above the shaper baseline, averaged from 1 to 3 us of a first transient. Its CPG event starts at 1 us in that transient too, so the average took in the rising pulse and the threshold sat well above baseline + 35 mV. The pulse still crossed it, and the peak after the trigger fired was unchanged.

Cause: the bench's charge sources are always on, unlike the trigger bench's, whose first transient is quiet, and the window was copied from the trigger bench.

Fix: the baseline is averaged from 0.2 to 0.9 us, ahead of the event, in a 1 us transient. At tt the peak reads 208.39 mV against 208.38 mV before (`signoff sim` of the function bench, `--samples 0`).
