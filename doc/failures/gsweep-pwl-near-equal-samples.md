# G sweep's PWL times did not rise once printed

The first model deck of the G sweep was refused before it ran, because two times of an event's PWL printed as the same number.

Cause: the electrons' and the holes' sample times were merged with an exact comparison, and two samples a few femtoseconds apart (the same instant reached by two sums) both survived. Printed to the PWL's eight digits, they became equal, which a PWL cannot hold.

Fix: every sample time is rounded to a whole picosecond before the merge. The narrowest step that the PWL needs is its 40 ps ramp, which stays resolved.
