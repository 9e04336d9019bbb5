<!-- written by `make gsweep` (python3 -m empra.gsweep) from its run at tt; do not edit by hand -->

# G sweep at 662 keV

These figures come from `make gsweep` at tt. The model is fitted to the transistors at that corner, and the ENC is measured on the transistors at each code. Each line holds the shaped peaks of events uniform in depth, blurred by the ENC and the Fano term, and is scaled so that the mean inside its FWHM lies at 662 keV. The best G is the narrowest line with at least 50% of its events inside its FWHM. Among the codes, the narrowest line without that rule is given too, with its width and share.

![FWHM against G](gsweep.png)

FWHM against G at near field 0.02 (`make gsweep` at tt). Dots mark the codes, and dotted lines hold less than 50% of their events inside the FWHM.

## Near field 0.02

| mu*tau (cm2/V) | First-order G | Best G | FWHM (keV) | FWHM (%) | Inside | Best code (G) | Its FWHM (keV) | Lost to the step (keV) | Narrowest code, inside | Best code with gf (G) | Its FWHM (keV) | Noise-only FWHM (keV) | Electronic share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.003 | 0.72 | 0.72 | 15.5 | 2.35 | 73% | 110 (0.618) | 36.8 | 21.2 | 000, 19.1 keV, 15% | 111/14 (0.7187) | 15.6 | 14.7 | 89% |
| 0.006 | 0.85 | 0.86 | 15.1 | 2.27 | 73% | 101 (0.891) | 16.7 | 1.6 | 101, 16.7 keV, 74% | 111/7 (0.8593) | 15.0 | 14.6 | 95% |
| 0.01 | 0.91 | 0.92 | 14.9 | 2.26 | 73% | 101 (0.891) | 16.3 | 1.3 | 101, 16.3 keV, 72% | 111/4 (0.9196) | 14.9 | 14.6 | 96% |
| 0.03 | 0.97 | 0.98 | 14.9 | 2.25 | 73% | 111 (1) | 15.3 | 0.4 | 111, 15.3 keV, 73% | 111/1 (0.9799) | 14.9 | 14.6 | 96% |

## Near field 0.07

| mu*tau (cm2/V) | First-order G | Best G | FWHM (keV) | FWHM (%) | Inside | Best code (G) | Its FWHM (keV) | Lost to the step (keV) | Narrowest code, inside | Best code with gf (G) | Its FWHM (keV) | Noise-only FWHM (keV) | Electronic share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.003 | 0.72 | 0.72 | 16.4 | 2.47 | 60% | 110 (0.618) | 26.2 | 9.9 | 000, 18.9 keV, 15% | 111/14 (0.7187) | 16.4 | 14.6 | 79% |
| 0.006 | 0.85 | 0.86 | 15.8 | 2.38 | 60% | 101 (0.891) | 16.3 | 0.6 | 101, 16.3 keV, 62% | 111/7 (0.8593) | 15.8 | 14.6 | 86% |
| 0.01 | 0.91 | 0.92 | 15.7 | 2.37 | 60% | 101 (0.891) | 16.8 | 1.1 | 101, 16.8 keV, 59% | 111/4 (0.9196) | 15.7 | 14.6 | 87% |
| 0.03 | 0.97 | 1.00 | 15.6 | 2.36 | 61% | 111 (1) | 15.6 | 0.0 | 111, 15.6 keV, 61% | 111 (1) | 15.6 | 14.7 | 89% |

The first-order G is (lambda/T - 1)/(lambda/T + 1). The noise-only FWHM is that of the ENC alone at the best G, and the electronic share is its square over the square of the FWHM.

## ENC at the codes

| Code | G | ENC (e- rms) |
|---|---|---|
| 000 | 0 | 876 |
| 010 | 0.109 | 905 |
| 001 | 0.382 | 1003 |
| 011 | 0.491 | 1052 |
| 100 | 0.509 | 1061 |
| 110 | 0.618 | 1115 |
| 101 | 0.891 | 1265 |
| 111 | 1 | 1330 |
| 111/0 | 1 | 1330 |
| 111/5 | 0.8995 | 1269 |
| 111/10 | 0.799 | 1212 |
| 111/15 | 0.6986 | 1156 |

Between the codes, ENC² = 7.685e+05 + 3.897e+05·G + 6.095e+05·G² in e-², fitted by least squares (worst residual 0.6 e-).

## Transistor check

Events at mu*tau = 0.006 cm2/V and near field 0.02, at code 111/7, on the transistors and on the model.

| Depth | Transistors (mV) | Model (mV) | Error (%) |
|---|---|---|---|
| 0.1 | 164.50 | 164.23 | -0.16 |
| 0.3 | 164.85 | 164.51 | -0.21 |
| 0.5 | 164.79 | 164.40 | -0.24 |
| 0.7 | 164.65 | 164.31 | -0.21 |
| 0.9 | 164.29 | 164.14 | -0.09 |

## Cost

| Measurement | Value |
|---|---|
| CPU time of a model event | 58 ms |
| CPU time of a transistor event | 43.3 s |
| Wall time of the run | 24.3 min, two simulations at a time |
| CPU time of the run | 37.8 min |
