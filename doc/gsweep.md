<!-- written by `make gsweep` (python3 -m empra.gsweep) from its run at tt; do not edit by hand -->

# G sweep at 662 keV

These figures come from `make gsweep` at tt. The model is fitted to the transistors at that corner, and the ENC is measured on the transistors at each code. Each line holds the shaped peaks of events uniform in depth, blurred by the ENC and the Fano term, and is scaled so that the mean inside its FWHM lies at 662 keV. The best G is the narrowest line with at least 50% of its events inside its FWHM. Among the codes, the narrowest line without that rule is given too, with its width and share.

The fixture has no fine control (gf) yet, so the best code with gf is not available.

![FWHM against G](gsweep.png)

FWHM against G at near field 0.02 (`make gsweep` at tt). Dots mark the codes, and dotted lines hold less than 50% of their events inside the FWHM.

## Near field 0.02

| mu*tau (cm2/V) | First-order G | Best G | FWHM (keV) | FWHM (%) | Inside | Best code (G) | Its FWHM (keV) | Lost to the step (keV) | Narrowest code, inside | Best code with gf (G) | Its FWHM (keV) | Noise-only FWHM (keV) | Electronic share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.003 | 0.72 | 0.72 | 15.5 | 2.34 | 73% | 110 (0.618) | 34.8 | 19.3 | 000, 18.9 keV, 15% | not available |  | 14.7 | 89% |
| 0.006 | 0.85 | 0.86 | 15.2 | 2.29 | 73% | 101 (0.891) | 17.7 | 2.6 | 101, 17.7 keV, 74% | not available |  | 14.6 | 93% |
| 0.01 | 0.91 | 0.90 | 15.1 | 2.28 | 72% | 101 (0.891) | 15.5 | 0.4 | 101, 15.5 keV, 72% | not available |  | 14.5 | 93% |
| 0.03 | 0.97 | 0.98 | 14.9 | 2.26 | 73% | 111 (1) | 16.0 | 1.0 | 111, 16.0 keV, 73% | not available |  | 14.6 | 95% |

## Near field 0.07

| mu*tau (cm2/V) | First-order G | Best G | FWHM (keV) | FWHM (%) | Inside | Best code (G) | Its FWHM (keV) | Lost to the step (keV) | Narrowest code, inside | Best code with gf (G) | Its FWHM (keV) | Noise-only FWHM (keV) | Electronic share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.003 | 0.72 | 0.72 | 16.3 | 2.47 | 60% | 110 (0.618) | 24.9 | 8.5 | 000, 18.8 keV, 15% | not available |  | 14.6 | 79% |
| 0.006 | 0.85 | 0.86 | 15.8 | 2.38 | 61% | 101 (0.891) | 16.8 | 1.1 | 101, 16.8 keV, 63% | not available |  | 14.6 | 85% |
| 0.01 | 0.91 | 0.92 | 15.6 | 2.36 | 61% | 101 (0.891) | 16.2 | 0.5 | 101, 16.2 keV, 59% | not available |  | 14.6 | 87% |
| 0.03 | 0.97 | 0.98 | 15.5 | 2.35 | 61% | 111 (1) | 15.8 | 0.3 | 111, 15.8 keV, 62% | not available |  | 14.6 | 89% |

The first-order G is (lambda/T - 1)/(lambda/T + 1). The noise-only FWHM is that of the ENC alone at the best G, and the electronic share is its square over the square of the FWHM.

## ENC at the codes

| Code | G | ENC (e- rms) |
|---|---|---|
| 000 | 0 | 876 |
| 010 | 0.109 | 904 |
| 001 | 0.382 | 1003 |
| 011 | 0.491 | 1052 |
| 100 | 0.509 | 1060 |
| 110 | 0.618 | 1114 |
| 101 | 0.891 | 1264 |
| 111 | 1 | 1330 |

Between the codes, ENC² = 7.676e+05 + 3.904e+05·G + 6.096e+05·G² in e-², fitted by least squares (worst residual 0.2 e-).

## Transistor check

Events at mu*tau = 0.006 cm2/V and near field 0.02, at code 101, on the transistors and on the model.

| Depth | Transistors (mV) | Model (mV) | Error (%) |
|---|---|---|---|
| 0.1 | 164.36 | 164.05 | -0.19 |
| 0.3 | 165.22 | 164.99 | -0.14 |
| 0.5 | 165.76 | 165.63 | -0.08 |
| 0.7 | 166.24 | 166.28 | +0.02 |
| 0.9 | 166.51 | 166.76 | +0.15 |

## Cost

| Measurement | Value |
|---|---|
| CPU time of a model event | 44 ms |
| CPU time of a transistor event | 34.9 s |
| Wall time of the run | 13.0 min, two simulations at a time |
| CPU time of the run | 23.0 min |
