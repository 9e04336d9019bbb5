# Crossing runs

The corners of the sign-off run move process, supply, temperature and the passives together. The crossings below pull them apart within the specification's ranges, and each block's shortest bench runs once at each of them, without mismatch samples. `make crossings` runs them through benches/crossings.toml, which CI does not run, and writes build/crossings/table.md.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.7 | -20 | high |
| fast_hot_low | ff | 1.7 | 70 | low |
| ss_passives_low | ss | 1.7 | -20 | low |
| ff_passives_high | ff | 1.9 | 70 | high |

Every figure below comes from one run of `make crossings` at commit 4938420, with csa_pair extracted from its layout and the other cells as schematics.

## Results

| Figure | Specification | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| Gain at G = 0 (mV/fC) | 6.4 to 9.6 | 6.98 | 8.87 | 9.01 | 6.89 |
| Peaking time (us) | 1.6 to 2.4 (stretch) | 2.60, missed | 1.71 | 1.58, missed | 2.80, missed |
| Reset decay time constant (us) | 50 or more | 125.7 | 94.7 | 98.5 | 119.9 |
| Reset current I0 (pA) | | 87.9 | 117.3 | 98.1 | 103.9 |
| Replica sink level (V) | 0.1 or more (plan) | 0.17 | 0.44 | 0.17 | 0.44 |
| Phase margin, CSA (degrees) | 45 or more | 77.3 | 77.3 | 78.5 | 76.0 |
| Phase margin, difference amplifier and reference buffer (degrees) | 45 or more | 64.1 | 61.5 | 62.4 | 63.0 |
| Reference buffer alone, at G = 0 (degrees) | | 82.2 | 66.8 | 70.6 | 84.7 |
| Phase margin, shaper stages (degrees) | 45 or more | 77.2 | 76.3 | 75.5 | 84.1 |
| INL to 100 fC (% FS) | 0.5 or less | 0.054 | 0.061 | 0.032 | 0.095 |
| ENC at G = 0 (e- rms) | 1000 or less | 825 | 950 | 813 | 946 |
| ENC at G = 1 (e- rms) | 1400 or less (stretch) | 1218 | 1486, missed | 1267 | 1401, missed |
| Trigger, margin above the trip point for 8 fC (mV) | 0 or more | 20.3 | 35.1 | 36.4 | 19.6 |
| Trigger, margin below the trip point for 2 fC (mV) | 0 or more | 21.4 | 17.6 | 17.4 | 21.4 |

Every block works at every crossing, and no binding row misses. The phase margins are the smallest over both G settings. The trigger margins have no mismatch in them, so they are not the 3-sigma figures of the sign-off run.

The smallest binding margins are ENC at G = 0 at fast_hot_low (5% under its limit), where the input device is hot and the short time constants of low passives raise the series noise, and the gain at ss_passives_low (6% under), where slow devices meet the smallest feedback capacitors.

The peaking time misses at three crossings and ENC at G = 1 at two. Both are stretch rows. The peaking time follows the product of res_high_po and MIM, which the passives corners move together, so no nominal value meets the window at both ends (design review R9). Both misses stand in signoff/pending with their figures.
