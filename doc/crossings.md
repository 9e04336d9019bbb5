# Crossing runs

The corners of the sign-off run move process, supply, temperature and the passives together. The crossings below pull them apart within the specification's ranges.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.7 | -20 | high |
| fast_hot_low | ff | 1.7 | 70 | low |
| ss_passives_low | ss | 1.7 | -20 | low |
| ff_passives_high | ff | 1.9 | 70 | high |

slow_cold has the settings of the sign-off corner ss_cold, so its column repeats that corner's figures.

`make crossings` runs `signoff run benches/crossings.toml --only spec`, which CI does not run. That configuration includes the locked limits, so signoff holds every row to the specification's limits itself, and it adds the four crossings to the three sign-off corners. A row that names no corners therefore runs at all seven, and the table below shows its value at each. The charge-amplifier pair is simulated from its extracted layout and the other cells from their schematics, which signoff's status column reports as "on the schematic". After the run, `python3 -m empra.crossings` copies signoff's table (spec/table.md and spec/values.csv in build/crossings) into the section below, and changes no figure or status.

## What the run leaves out

The configuration lists the benches whose rows hold at every corner (function, gain, noise, linearity, decay, stability and the model), and the power bench, whose row is held at tt. The rows of the matching and trigger benches draw 20 mismatch samples at tt, ss_cold and ff_hot alone, so a run with those benches listed would repeat that part of the sign-off run and measure nothing at a crossing. Those 120 runs of about 30 s each would add about an hour of CPU time. signoff reports these rows as not measured, and the run ends SIGNOFF FAIL for that reason. Their figures stand in the sign-off run, and this run says nothing about them at the crossings.

## Results

<!-- begin: written by python3 -m empra.crossings from the run's spec/table.md and spec/values.csv; do not edit by hand -->

Run: `signoff run benches/crossings.toml --only spec --out build/crossings` on the working tree on commit fbc5472, with uncommitted changes, 2026-12-22, 3 min wall and 20 min of CPU. The run ended `SIGNOFF FAIL empra-crossings (not signed off): 0 passed; failed: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults`.

| Row | Specification | tt | ss_cold | ff_hot | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Status |
|---|---|---|---|---|---|---|---|---|---|
| CPG event, 27 fC collected, G = 1: shaped peak after the trigger fired (typical) (mV) | at least 172.8, at most 259.2 | 208.4 |  |  |  |  |  |  | met on the schematic |
| CPG event, 27 fC collected, G = 1: shaped peak after the trigger fired (every corner) (mV) | at least 172.8, at most 259.2 | 208.4 | 184.9 | 234.9 | 184.9 | 234.2 | 238.2 | 182.5 | met on the schematic |
| Gain at G = 0, 27 fC on the collecting grid (mV/fC) | at least 6.4, at most 9.6 | 7.87 | 6.983 | 8.891 | 6.983 | 8.866 | 9.012 | 6.892 | met on the schematic |
| Residual of 27 fC on both grids at G = 1, of the single-grid peak, mean and 3 sigma (%) | at least -2, at most 2 |  |  |  |  |  |  |  | not measured |
| Relative gain 0.62, error from nominal, mean and 3 sigma (%) | at least -3, at most 3 |  |  |  |  |  |  |  | not measured |
| Relative gain 0.51, error from nominal, mean and 3 sigma (%) | at least -3, at most 3 |  |  |  |  |  |  |  | not measured |
| ENC at G = 0 with the sensor model, from .noise (e-) | at most 1000 | 875.9 | 825.2 | 946.2 | 825.2 | 949.5 | 813.4 | 946.2 | met on the schematic |
| Integral nonlinearity at G = 0 up to 100 fC (%FS) | at most 0.5 | 0.0609 | 0.05389 | 0.06909 | 0.05389 | 0.06142 | 0.03247 | 0.09491 | met on the schematic |
| Trigger at baseline + 35 mV: 8 fC peak above the comparator's trip point, mean and 3 sigma (mV) | at least 0 |  |  |  |  |  |  |  | not measured |
| Trigger at baseline + 35 mV: 2 fC peak below the comparator's trip point, mean and 3 sigma (mV) | at least 0 |  |  |  |  |  |  |  | not measured |
| Power of the whole channel at the typical corner (mW) | at most 3.5 | 2.331 |  |  |  |  |  |  | met on the schematic |
| Small-signal decay time constant of the charge amplifiers' continuous reset (us) | at least 50 | 123.1 | 125.7 | 94.15 | 125.7 | 94.7 | 98.48 | 119.9 | met on the schematic |
| Phase margin of the charge amplifiers with the sensor model (deg) | at least 45 | 76.85 | 77.28 | 77.32 | 77.28 | 77.3 | 78.45 | 76 | met on the schematic |
| Phase margin of the difference amplifier (deg) | at least 45 | 62.19 | 64.08 | 61.38 | 64.08 | 61.5 | 62.39 | 62.99 | met on the schematic |
| Phase margin of the shaper's amplifiers, the smaller (deg) | at least 45 | 80.99 | 77.18 | 75.8 | 77.18 | 76.29 | 75.53 | 84.06 | met on the schematic |
| Model against transistors, shaped peak at 27 fC (%) | at least -3, at most 3 | -0.2676 | -0.2088 | -0.3102 | -0.2088 | -0.3183 | -0.2902 | -0.1881 | met on the schematic |
| Peaking time (us) | at least 1.6, at most 2.4 | 2.141 | 2.604 | 1.709 | 2.604 | 1.712 | 1.583 | 2.8 | missed on the schematic (stretch) |
| ENC at G = 1 with the sensor model, from .noise (e-) | at most 1400 | 1330 | 1218 | 1480 | 1218 | 1486 | 1267 | 1401 | missed on the schematic (stretch) |

<!-- end: written by python3 -m empra.crossings -->

The two stretch rows that miss here stand in signoff/pending with their figures.
