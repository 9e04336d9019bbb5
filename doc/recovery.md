# Power-up and overload recovery

The reset of each charge amplifier passes only its fixed current I0 (about 100 pA), so a large error charge would hold the amplifier at its rail for seconds. A clamp from each core output to its input conducts beyond full scale and takes most of that charge. The two benches below measure what is left. They run outside CI with `make powerup CORNER=...` and `make overload CORNER=...`, with the core extracted from its layout and the other cells as schematics, and the figures here come from those runs of this release.

## Power-up

The supply ramps from 0 V to its corner value in 10 us, and every capacitor, the sensor's 1 nF couplings among them, starts discharged. The run holds ga gb gc = 111 (G = 1), at which the two chains' start-up cancels at the difference; at G = 0 the shaper output settles later. A node is awake once it stays within 5 mV of its final level.

| Corner | Core output peak (V) | Input awake (ms) | Core output awake (ms) | Shaper output awake (ms) |
|---|---|---|---|---|
| tt | 1.24 | 28 | 162 | 0.08 |
| ss_cold | 1.31 | 96 | 198 | 0.12 |
| ff_hot | 1.12 | 16 | 154 | 0.04 |

The input settles once the clamp has charged the coupling capacitor. The core output then follows the grid's own recovery through its 22 MOhm bias resistor and the 1 nF (a time constant of 22 ms), so the channel needs about 0.2 s after power-up before its baseline is within 5 mV. The charge amplifiers reach their gain only as their outputs settle, so the channel gives no valid pulse height before the core output is awake.

## Overload

A charge of 1 pC arrives on the collecting grid at G = 0. Recovery is the time from the event until the node stays within 5 mV of its level before the event.

| Corner | Core output peak (V) | Core output back (ms) | Shaper output peak (V) | Shaper output back (ms) |
|---|---|---|---|---|
| tt | 1.60 | 14.0 | 1.80 | 0.9 |
| ss_cold | 1.54 | 12.5 | 1.70 | 1.9 |
| ff_hot | 1.66 | 11.0 | 1.90 | 0.8 |

The shaped output returns within about 2 ms, because the shaper only sees the core output's slow return. The core output takes longer, because the part of the charge that stayed on the grid while the amplifier was saturated flows back through the 22 MOhm bias resistor.
