# EMPRA

EMPRA is a readout channel for co-planar grid (CPG) CdZnTe gamma-ray sensors, on SKY130 at 1.8 V, for the readout chip of a battery-powered radioisotope identifier. Each of the sensor's two anode grids has its own charge-sensitive amplifier (CSA). A difference amplifier subtracts the non-collecting grid's signal, weighted by a relative gain G of 1, 0.62, 0.51 or 0, or set finely from 1 down to 0.70 in steps of 0.02, from the collecting grid's. A CR-RC² shaper with a 2 us peaking time forms the energy pulse, and a continuous-time comparator fires when the pulse crosses the threshold pin. Charge common to both grids cancels at G = 1, which is what leaves only the electrons' signal of a CPG sensor.

```
grid_c  --1nF-- in_c  --> CSA_c  --> out_c  --+
                  ^                           +--> diffamp (ga gb gc gf) --> shaper --> shape --> trigger --> trig
grid_nc --1nF-- in_nc --> CSA_nc --> out_nc --+      c - G nc              CR-RC2               ^ vth
                  ^
tp --+-- 500 fF (ten_c), 500 fF (ten_nc)          bias <-- ibias (10 uA) feeds every block
```

## Results

The figures below come from the sign-off run of this release (`make signoff`), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, resistors and capacitors low). In that run the charge-amplifier pair is simulated from its extracted layout and the other four cells from their schematics, and the core's own row comes from the sign-off run of signoff/csa_pair.toml. Rows with mismatch use 20 fixed-seed samples at each corner and are judged at the mean plus and minus 3 sigma. The worst corner is given.

| Figure | Specification | Worst | Where | Netlist |
|---|---|---|---|---|
| Shaped peak of a CPG event, 27 fC collected, G = 1 | 172.8 to 259.2 mV | 185.0 mV (208.4 mV at tt) | ss_cold | extracted core |
| Gain at G = 0 | 6.4 to 9.6 mV/fC | 6.98 mV/fC (7.87 at tt, 8.89 at ff_hot) | ss_cold | extracted core |
| Residual of 27 fC on both grids at G = 1 | within 2% | 0.59% | ff_hot, 3 sigma | extracted core |
| G at 0.62, error | within 3% | -0.54% | ss_cold, 3 sigma | extracted core |
| G at 0.51, error | within 3% | -0.47% | ss_cold, 3 sigma | extracted core |
| ENC at G = 0, from .noise | 1000 e- or less | 947 e- (876 at tt) | ff_hot | extracted core |
| Integral nonlinearity to 100 fC | 0.5% FS or less | 0.066% FS | ff_hot | extracted core |
| Trigger margin, fires on 8 fC | 0 mV or more | 17.4 mV | ss_cold, 3 sigma | extracted core |
| Trigger margin, quiet on 2 fC | 0 mV or more | 14.8 mV | ff_hot, 3 sigma | extracted core |
| Power at tt | 3.5 mW or less | 2.33 mW | tt | extracted core |
| Reset decay time constant | 50 us or more | 94 us | ff_hot | extracted core |
| Phase margin, CSA / difference amplifier / shaper, at G = 1 and G = 0 | 45 degrees or more | 76.2 / 59.4 / 75.8 degrees | tt, tt, ff_hot | extracted core |
| Model against the transistors, shaped peak of the CPG event at 27 fC | within 3% | -0.17% | ff_hot | model, and transistors with the extracted core |
| Model against the transistors on 2 to 100 fC at G = 0 and the CPG event at four codes (the project's own target) | within 1% | -0.30% | ff_hot, 27 fC | model, and transistors with the extracted core |
| Model against the transistors, trigger's firing time on 8 fC (the project's own target) | within 20 ns | -15.4 ns | ff_hot | model, and transistors with the extracted core |
| Charge amplifier step difference, 27 fC on both grids (signoff/csa_pair.toml) | within 2% | -0.29% | ff_hot, 3 sigma | extracted core alone |
| 662 keV line at electron mu·tau = 6e-3 cm²/V, FWHM at the best fine code (`make gsweep`, not a sign-off row) | none | 15.0 keV (2.27%) at gf = 7, G = 0.859, against 16.7 keV at the best coarse code 101 | tt | model, with ENC from the transistors with the extracted core |
| Peaking time (stretch row) | 1.6 to 2.4 us | 2.62 us, missed | ss_cold | extracted core |
| ENC at G = 1 (stretch row) | 1400 e- or less | 1481 e-, missed | ff_hot | extracted core |

The drawn core passes DRC and LVS. The model is the Verilog-A file model/empra.va, compiled by OpenVAF, with every parameter fitted to block runs at the corner being signed off. Three planted faults are caught: a capacitor unit mapped to the wrong chain (by LVS), the shaper's input capacitor halved (by the gain row) and the difference amplifier's inputs swapped in the channel netlist (by the model's row). [doc/datasheet.md](doc/datasheet.md) gives the pins, the choice of G for a sensor's trapping, every corner, the split of the G error and of the ENC, the model's parameters and the schematic against the extracted core, [doc/crossings.md](doc/crossings.md) the crossing runs, and signoff/pending lists the two stretch rows that are missed.

![Layout of the charge-amplifier pair](doc/layout.png)

## Getting started

You need the sign-off tool `signoff`, xschem, ngspice, Magic, OpenVAF, the SKY130 PDK under `$PDK_ROOT` (sky130A), GNU make and Python 3. The make targets install the Python packages in requirements.txt. Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make event` | Builds the netlists and the drawn core's layout, and runs one CPG event at tt (G = 1, 10 fC induced on both grids, 27 fC collected), then plots the shaped pulse and the trigger into build/event.png. `CORNER=ss_cold` or `CORNER=ff_hot` picks another corner. |
| `make test` | Builds the netlists and the extracted core, and runs the tests of the Python measurements and the stability probe (pytest). CI calls this command. |

![CPG event at tt](doc/event.png)

Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the core into build/layout with Magic |
| `make signoff` | Runs the whole sign-off of the channel |
| `make model` | Fits the model at one corner, runs it against the transistors and plots both pulses into doc/model.png |
| `make crossings` | Runs signoff on benches/crossings.toml, the locked rows at the three corners and four crossings, and copies its table into [doc/crossings.md](doc/crossings.md). It ends with signoff's own status, which is a failure while the sample rows stand unmeasured there. |
| `make model-events` | Runs the model against the transistors on charges of 2 to 100 fC, the CPG event at four codes, the residual at G = 1 and the trigger's timing at one corner, and plots the residual and the trigger into doc/model_events.png |
| `make split-ideal` | Runs the matching bench with ideal charge amplifiers of known gain, which checks the crosstalk term of the G error split |
| `make fringe` | Runs the gain bench at ff_hot on the extracted core without the MIM plate-to-plate capacitance |
| `make noise-split` | Splits the ENC at G = 0 by source at one corner |
| `make gsweep` | Finds the G of the narrowest 662 keV line for each electron trapping case, on the model with ENC from the transistors, at one corner, and writes [doc/gsweep.md](doc/gsweep.md) and doc/gsweep.png (about 16 minutes with two simulations at a time) |
| `make fine` | Measures G on the shaped pulse at gf = 0, 1, 5, 10 and 15 at one corner, without mismatch |
| `make gcodes` | Measures each branch's share of G in mismatch samples at three corners and the ENC at the coarse codes and four fine codes at tt, and writes the code table into doc/gcodes.md. `GCODE_SAMPLES` sets the samples at each corner (20 by default). |
| `make powerup`, `make overload` | Run the recovery benches recorded in [doc/recovery.md](doc/recovery.md) |
| `make plots` | Redraws the datasheet's plots and the layout picture from the last sign-off run (the picture needs the klayout module, through `PYTHON_EXE`) |

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed. `signoff run signoff/empra.toml` runs every bench at every corner, with the drawn core extracted, and holds each figure to the specification's limits in signoff/empra.limits.toml, a copy of the locked limits, and the model's own targets against the transistors in signoff/empra.targets.toml. `signoff run signoff/csa_pair.toml` judges the core alone: DRC, LVS, its layout fault, and the step difference of its two chains. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. This release ends SIGNOFF PASS on both. The two stretch rows, peaking time and ENC at G = 1, are printed as missed and gate nothing, and signoff/pending, which CI prints, lists them with their figures.

CI runs `bash .ci/run`: it installs what it uses, builds the netlists and the layout, runs `make test`, runs `signoff run` on each configuration in signoff/, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR.

| Measurement | CPU time |
|---|---|
| One matching run at tt with mismatch (six events and their quiet twins, `signoff sim` with the extracted core) | 34 s |
| Model bench at tt (block runs, fit and both events, `signoff sim`) | 199 s |
| Model against the transistors on twelve events at tt (model_events: block runs, fit, transistor and model events, `signoff sim`) | 249 s |
| Stability bench at tt (twelve loop runs, `signoff sim`) | 62 s |
| Whole sign-off run of signoff/empra.toml, both circuit faults included | 513 s on 8 cores, 58 min of CPU |
| Whole sign-off run of signoff/csa_pair.toml (DRC, LVS, extraction, 60 chain-match runs and the layout fault) | 53 s on 8 cores, 3.7 min of CPU |
| CI from a clean clone (`bash .ci/run`, empty HOME, at commit c84972e) | 606 s on 8 cores, 64 min of CPU |

CI runs about 210 simulations: 22 plain channel runs, 120 matching and trigger samples, 6 fault reruns and 60 chain-match runs of the core. By its CPU time it would take about 35 minutes on a 2-core machine, which was not run.

## Design

| Folder | Contents |
|---|---|
| cells | The five leaf cells as xschem schematics (csa_pair, diffamp, shaper, trigger, bias) |
| layout | csa_pair.tcl, the Magic script that draws the core, and plot.py, which draws its picture |
| model | empra.va, the Verilog-A model of the channel |
| channel | empra.spice, the channel above the leaf cells, with estimated wire loads |
| benches | The sensor model, the bench fixture, one ngspice deck for each bench, the model bench's block decks and the comparison bench's event deck in benches/model, the matching bench with ideal charge amplifiers, the fine G and code table decks, the G sweep's noise deck in benches/gsweep, and the configurations of the crossing, recovery, fringe and recorded runs |
| empra | Python measurements (pulse peak and timing, ENC, INL, loop gain, the G error split), the stability, model and model_events benches, the CPG sensor's induced currents and the G sweep, the code table, the ENC split, the fringe removal and the crossing table |
| tests | Known-answer tests of the measurements, and their test inputs in tests/cases |
| signoff | The sign-off configurations of the channel and the core, the locked limits, the model's targets and the pending list |
| doc | The datasheet, the design review, crossing and recovery results, the G sweep and the code table, and a note for each design failure in doc/failures |

The benches follow one pattern. Each event runs in its own short transient from the operating point, charge enters the grids as a 100 ns current (or through a test capacitor, for G), and the deck writes its traces for a Python script in empra/post.py that prints the figures. The stability bench breaks each loop with a Tian probe that a script inserts into the very netlist that the tool supplies, because every loop closes inside a leaf cell. It chooses each loop's feedback side by net, so the same probe serves the schematic and the extracted core.
