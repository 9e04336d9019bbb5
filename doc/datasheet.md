# EMPRA datasheet

EMPRA reads both anode grids of a co-planar grid CdZnTe sensor. Each grid is AC-coupled through 1 nF to its own charge-sensitive amplifier with a continuous reset. The two amplifiers' buffered outputs feed a difference amplifier whose output is c - G nc, with G switched between 1, 0.62, 0.51 and 0, and set finely from 1 down to 0.70 in steps of 0.02. A CR-RC² shaper (three real poles at 1 us) forms a positive pulse on the baseline, and a continuous-time comparator drives trig high while the pulse is above vth. One bench current of 10 uA biases the whole channel.

The two charge amplifiers are drawn as one common-centroid core. A behavioural model of the whole channel in Verilog-A follows the transistors within 0.31%. Every figure in this sheet comes from the sign-off run of this release (`make signoff`, with `signoff run signoff/csa_pair.toml` for the core's own rows), in which the core is simulated from its extracted layout and the other four cells from their schematics, unless its table names another run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in_c, in_nc | input | Collecting and non-collecting grid, each through its 1 nF coupling capacitor |
| tp | input | Test pulse. Rests at 0 V. A step down by Q/500 fF injects charge Q of electron sign into each enabled chain. |
| ten_c, ten_nc | input | Test capacitor enables, active high. A disabled test capacitor is grounded. |
| ga, gb, gc | input | Relative gain: 111 for G = 1, 110 for 0.62, 100 for 0.51, 000 for 0 |
| gf0, gf1, gf2, gf3 | input | Fine relative gain, a binary count gf with gf0 the least bit. With ga gb gc = 111, G = 1 - 0.0201 gf. It acts only while gc = 1. Hold it at 0000 for the coarse codes. |
| vth | input | Trigger threshold. Set it to the measured baseline of shape plus 35 mV. |
| ibias | input | 10 uA into the pin |
| shape | output | Shaped pulse, positive, on a baseline of about 0.48 V at tt |
| trig | output | High while shape is above vth, rail to rail |

Change G (ga to gc and gf0 to gf3) and the test enables only while tp rests at 0 V, so that the switching injects no charge. Note that the non-collecting chain stays powered at G = 0.

## Characteristics

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| Gain at G = 0, 27 fC (mV/fC) | 7.87 | 6.98 | 8.89 | 6.4 to 9.6 |
| CPG event peak, 27 fC, G = 1 (mV) | 208.4 | 185.0 | 234.9 | 172.8 to 259.2 |
| Peaking time (us) | 2.14 | 2.60 | 1.71 | 1.6 to 2.4 (stretch) |
| ENC at G = 0 (e- rms) | 876 | 825 | 946 | 1000 or less |
| ENC at G = 1 (e- rms) | 1330 | 1218 | 1480 | 1400 or less (stretch) |
| INL to 100 fC (% FS) | 0.061 | 0.054 | 0.069 | 0.5 or less |
| Reset decay time constant (us) | 123 | 126 | 94 | 50 or more |
| Reset current I0 (pA) | 93 | 88 | 118 | |
| Replica sink level (V) | 0.32 | 0.17 | 0.44 | 0.1 or more |
| Phase margin, CSA (degrees) | 76.9 | 77.3 | 77.3 | 45 or more |
| Phase margin, difference amplifier and its reference buffer, the smaller (degrees) | 62.2 | 64.1 | 61.4 | 45 or more |
| Phase margin, shaper stages, the smaller (degrees) | 81.0 | 77.2 | 75.8 | 45 or more |
| Power (mW) | 2.33 | | | 3.5 or less at tt |

ENC is estimated from a `.noise` run of the whole channel with the sensor model (both grids' 22 MOhm bias resistors and 6 nA of bulk current with its shot noise), integrated from 10 Hz to 100 MHz at the shaper output and divided by the shaped peak of one electron. Each phase margin is the smallest over the loops of its amplifiers at G = 1 and G = 0.

The ENC at G = 0 splits by source as below at tt (`make noise-split` on the working tree of this release, which runs the noise bench's G = 0 case with every device's noise kept and integrates each group as the ENC is integrated). In the extracted core each device is placed in its group by the nets it touches: a device on a net of the non-collecting chain belongs to that chain, an nfet with its gate on in_c is an input segment, and a pfet with its gate on irst_c is the reset or its replica.

| Source | ENC (e- rms) | Share of the variance |
|---|---|---|
| Input devices, white | 344 | 15.4% |
| Input devices, 1/f | 355 | 16.4% |
| Sensor, bias resistors and bulk current | 367 | 17.6% |
| Reset and its replica | 47 | 0.3% |
| Collecting chain, the rest (folded cascode's current source and sink, follower) | 338 | 14.9% |
| Non-collecting chain | 178 | 4.1% |
| Difference amplifier | 166 | 3.6% |
| Shaper | 406 | 21.5% |
| Bias cell | 219 | 6.2% |
| Trigger and bench sources | 13 | 0.0% |
| All, in quadrature | 876 | |

The largest single sources are the bulk current's shot noise on the collecting grid (311 e-), two of the shaper's resistors (205 and 202 e-), the collecting grid's bias resistor (195 e-) and the bias cell's mirror for the collecting chain (158 e-).

The peaking time and ENC at G = 1 miss their stretch rows at ss_cold and ff_hot. Both follow the shaper's time constants, which are res_high_po times MIM and move by 1.6 to 1 over the corners. [crossings.md](crossings.md) gives every figure at the crossings of process, supply, temperature and passives.

## Matching

Twenty fixed-seed mismatch samples at each corner. The rows are judged at the mean plus and minus 3 sigma, and the table gives the bound farther from zero, or for the trigger the bound nearer to it.

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| Residual of 27 fC on both grids at G = 1, of the single-grid peak (%) | 0.44 | 0.48 | 0.53 | within 2 |
| G at 0.62, error from nominal (%) | -0.52 | -0.62 | -0.50 | within 3 |
| G at 0.51, error from nominal (%) | 0.51 | -0.52 | 0.51 | within 3 |
| Charge amplifier step difference, 27 fC on both grids, of the collecting chain's step (%) | -0.25 | -0.24 | -0.29 | within 2 |
| Trigger at baseline + 35 mV, margin above the trip point for 8 fC (mV) | 22.9 | 15.7 | 30.8 | 0 or more |
| Trigger at baseline + 35 mV, margin below the trip point for 2 fC (mV) | 14.7 | 16.7 | 12.8 | 0 or more |
| Trigger input offset, sigma (mV) | 1.55 | 1.56 | 1.54 | |

The step difference comes from the sign-off run of signoff/csa_pair.toml, whose bench holds the extracted core alone. Bench currents at the levels that the bias cell delivers at tt, each with the bias cell's output resistance at that pin, feed its bias pins, and res_high_po strings equal to the difference network's input at G = 1 load its outputs. G is measured through the test capacitors, from the shaped peaks of 27 fC injected into each chain in turn. Each pulse run has a quiet twin with the same switches and no charge, whose shaped output is subtracted, because every transient starts with a small settling wave of its own, about 0.05 mV at the shaped peak.

Without mismatch, at tt, the residual is 0.08% on the extracted core (`signoff sim` of the matching bench with `--samples 0`). On the schematic it was 0.49% while the difference network's feedback switches sat at the amplifier's inverting input, with a 2.67 mV spike at the difference output while both charge amplifiers rose together. With the switches at the output end of their strings it fell to 0.13% and the spike to 0.42 mV (the same bench on the schematic before and after the change).

### Split of the G error

The matching bench splits each G error into four terms, from the same runs and the same mismatch draw as the error itself. The steps are read at the collecting pulse's shaped peak.

| Term | Read from |
|---|---|
| Capacitor ratio | The two charge amplifiers' core output steps, each for 27 fC through its own test capacitor. It holds Ct/Cf of each chain and the amplifiers' own loop gain, which one step cannot separate. |
| Resistor ratio | The difference stage's two gains, solved from both runs with the amplifier's input error added back. It holds the followers' output resistance in series with the network. |
| Loop gain | The difference amplifier's input error over its output step, in the two runs. The collecting pulse moves both of its inputs, so the term holds its common-mode error too. |
| Crosstalk | The other chain's core step, through the sensor's inter-grid capacitance and the amplifiers' finite gain. |

Each cell gives the mean and 3 sigma over the 20 samples of the sign-off run at that corner (`python3 -m empra.splittable build/signoff/empra/spec/matching`).

| G | Term | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.62 | Capacitor ratio (%) | +0.053 ± 0.248 | +0.052 ± 0.249 | +0.055 ± 0.246 |
| 0.62 | Resistor ratio (%) | -0.026 ± 0.352 | -0.113 ± 0.358 | +0.132 ± 0.346 |
| 0.62 | Loop gain (%) | -0.068 ± 0.028 | -0.060 ± 0.028 | -0.179 ± 0.086 |
| 0.62 | Crosstalk (%) | -0.013 ± 0.008 | -0.019 ± 0.016 | -0.029 ± 0.015 |
| 0.62 | Sum of terms (%) | -0.054 ± 0.423 | -0.140 ± 0.437 | -0.021 ± 0.406 |
| 0.62 | G error (%) | -0.113 ± 0.410 | -0.193 ± 0.423 | -0.099 ± 0.398 |
| 0.62 | G error less the sum, largest (%) | -0.093 | -0.088 | -0.121 |
| 0.51 | Capacitor ratio (%) | +0.051 ± 0.247 | +0.052 ± 0.249 | +0.055 ± 0.245 |
| 0.51 | Resistor ratio (%) | +0.143 ± 0.411 | +0.055 ± 0.416 | +0.300 ± 0.405 |
| 0.51 | Loop gain (%) | -0.068 ± 0.028 | -0.060 ± 0.028 | -0.179 ± 0.086 |
| 0.51 | Crosstalk (%) | -0.029 ± 0.011 | -0.036 ± 0.016 | -0.054 ± 0.020 |
| 0.51 | Sum of terms (%) | +0.097 ± 0.483 | +0.011 ± 0.494 | +0.121 ± 0.478 |
| 0.51 | G error (%) | +0.040 ± 0.469 | -0.040 ± 0.479 | +0.039 ± 0.470 |
| 0.51 | G error less the sum, largest (%) | -0.084 | -0.082 | -0.116 |

The spread comes from the capacitor and resistor ratios, and the sum follows the G error within 0.12% in every sample. Without mismatch at tt, the difference output's own steps at the peak time give exactly the sum (-0.109% at 0.62), while the shaped pulses give -0.164%. The rest, about -0.06%, is not in the difference output's steps, which move by only 0.01% between 1.5 and 6 us. It most likely comes from the first half microsecond after the event, where the two paths settle differently (design review S4) and which the shaped peak weighs while steps read at one time do not.

## Fine G

gf0 to gf3 set G below 1 in steps of 0.0201. Branch c of every leg of the difference network (the conductance of 8 units, 0.382 of the whole) is a fixed part of 50 2/3 units beside a 4-bit R-2R ladder of the same res_high_po units, with legs of 19 units and arms of 9 1/2. In the in_nc leg, gf steers the ladder's legs to the reference, so that gf = k takes k/152 of a unit's conductance out of in_nc. The ladder's output resistance is the same at every code, so the noise gain and the collecting chain's gain stay as they are, and gf = 0000 leaves the coarse codes unchanged. A single string for the 0.02 step would need 153 units, and by calculation from the kit's 9 fF of body capacitance for each unit its lag of about 0.75 us would shave some 10% off that step on the 2 us pulse. The in_c, reference and feedback legs carry the same network with every switch on, so that all four legs lag alike and the lag cancels at G = 1.

| gf | Design G | G at tt (fine bench, no mismatch) | Difference from design (%) |
|---|---|---|---|
| 0 | 1.0000 | 1.0010 | +0.100 |
| 1 | 0.9799 | 0.9796 | -0.028 |
| 5 | 0.8995 | 0.8990 | -0.059 |
| 10 | 0.7990 | 0.7994 | +0.051 |
| 15 | 0.6986 | 0.6987 | +0.020 |

Each row is measured as the matching bench measures G, from the shaped peaks of 27 fC through each test capacitor in turn with quiet twins (`make fine`, run build/fine). The collecting chain's peak moves by only 0.33% from gf = 0 to 15 (214.24 to 214.94 mV), most likely the collecting pulse's crosstalk into the nc chain, which a smaller G subtracts less of. The test capacitors' own ratio, about +0.05%, is part of every figure. [gcodes.md](gcodes.md) gives every code with its spread in mismatch samples at three corners, and the ENC at each code (1330 e- at gf = 0 down to 1156 e- at gf = 15, at tt). Its sum of branch shares reads up to 0.39% above the direct G where a code steers several branches, so its own check of the sum, held within 0.5% at the mean and 3 sigma, is met at tt (0.40%) and missed at ss_cold (0.51%) and ff_hot (0.64%).

The fine G costs 692 more units, a larger main compensation capacitor (5.6 pF in place of 3.9 pF, which holds the main loop's phase margin at 59 degrees against the strings' lag) and more CPU time in every run of the channel (at tt, 118 s in place of 111 s for the matching bench and 205 s in place of 166 s for the stability bench, `signoff sim` with `--samples 0` on a shared machine).

The matching rows in this sheet predate the fine G as well. With it, 10 mismatch samples at tt (`signoff sim` of the matching bench with `--samples 10`, run build/sim-matching-tt-s10) put the residual at G = 1 at 0.097% mean and 0.178% sigma, within -0.44% to 0.63% at 3 sigma, and the G errors at 0.62 and 0.51 within -0.53% to 0.14% and -0.46% to 0.35%. The samples draw other values than the sign-off run's, because the network holds more devices. Without mismatch the residual is 0.107% at tt, 0.077% at ss_cold and 0.231% at ff_hot, against 0.081%, 0.062% and 0.196% before.

The model bench now stops at its fit of the difference stage, whose step from out_c no longer fits one pole within 5% (6.1% at tt, against 4.5% before), because the strings delay its start by some 25 ns. The model's figures in this sheet predate the fine G.

## Drawn core

![Layout of csa_pair](layout.png)

csa_pair is drawn by layout/csa_pair.tcl and covers 0.113 mm². Its sixteen 7.5 um MIM units (four each of Cf_c, Cf_nc, Ct_c and Ct_nc) form one 4 x 4 array, in which each group's centroid lies at the array's centre, inside a ring of dummy units whose plates are shorted and tied to vss. Under it, each input device is four segments of 600/1.5 um in a 2 x 4 block (ABBA over BAAB), with a dummy device at each end of both rows. The rest of chain c is placed to the left, and chain nc is its mirror image to the right, stubs and tracks included. The core passes the kit's DRC with no error and matches its schematic in LVS.

The extraction adds 0.48 pF to each input (480 fF at in_c and 483 fF at in_nc): 0.22 pF to vss, 0.17 pF to the fold node (the fringe between the input segments' gates and drains), 29 fF to vo and 23 fF to the test node. Of the last two, 22.8 fF each is a capacitance between the MIM plates (0.19 fF per um of each unit's edge) that Magic extracts on top of the kit's MIM model, whose plates are already widened by a fixed amount on each side. The units are sized to put the gain at 7.9 mV/fC on the extracted core. The inputs couple to each other by 17 fF.

If the kit's widened plate already holds that edge capacitance, the extraction counts it twice, and the gain on silicon lies above the extracted reading. `make fringe` takes the plate-to-plate capacitance out of the extracted netlist (22.8 fF for each group of four units, and 16.9 fF on each compensation capacitor) and runs the gain bench again.

| Gain at G = 0 (mV/fC) | Extracted core | Without the plate-to-plate capacitance | Margin to the limits |
|---|---|---|---|
| tt | 7.87 | 8.24 | 1.36 to 9.6 |
| ff_hot | 8.89 | 9.37 | 0.23 to 9.6 |
| ss_cold | 6.98 | 7.27 | 0.87 to 6.4 |

Both readings meet the row at every corner, so the units keep their size. The readings come from `signoff sim benches/fringe.toml gain` at each corner, the run that `make fringe` makes at ff_hot, on the working tree of this release. A lone unit extracted by Magic shows a plate-to-plate capacitance that grows faster than its edge (2.6 fF at 5 um, 5.5 fF at 7.5 um, 20.6 fF at 15 um), so the 0.19 fF per um of edge holds only near this unit size.

| Figure | Schematic | Extracted core | Corner |
|---|---|---|---|
| Gain at G = 0 (mV/fC) | 8.44 | 7.87 | tt |
| Gain at G = 0 (mV/fC) | 9.62, over the limit | 8.89 | ff_hot |
| CPG event peak (mV) | 196.8 | 185.0 | ss_cold |
| ENC at G = 0 (e- rms) | 906 | 946 | ff_hot |
| ENC at G = 1 (e- rms) | 1436 | 1480 | ff_hot |
| Residual at G = 1, 3 sigma (%) | 0.62 | 0.53 | ff_hot |
| G at 0.62 error, 3 sigma (%) | -0.80 | -0.62 | ss_cold |
| Reset decay time constant (us) | 84 | 94 | ff_hot |
| Phase margin, CSA (degrees) | 74.7 | 76.9 | tt |

The schematic column comes from the same sign-off configuration without the core's layout key, run at the commit that first signed off the extracted core, before the matching bench took out each transient's settling wave. The schematic gain is higher because the units are sized for the extracted core, and at ff_hot it would miss the gain row. ENC rises by 4 to 5% with the added input capacitance.

## Model

model/empra.va is a continuous-time Verilog-A model of the whole channel, compiled by OpenVAF. Its ports are the channel's (in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, and a ground), and G, the supply and every block figure are parameters. Each chain is a charge amplifier of finite gain A with one pole, its feedback capacitor Cf and its own input capacitance, so that the sensor model's charge division happens at its input as at the transistors'. The reset discharges at I0·tanh(v/(2·n·UT)), the follower has its gain, and the difference stage forms a_c·v_c - a_nc(G)·v_nc with one pole. The shaper is K·s·tau1/((1 + s·tau1)(1 + s·tau2)(1 + s·tau3)) on the baseline v_bl, and the trigger is a tanh of shape - vth - v_os with one pole.

The model bench (`python3 -m empra.model`, a command bench of the sign-off run) fits every parameter to block runs at the corner being signed off, compiles the model, and runs the CPG event of the function bench and the 27 fC event of the gain bench on both the model and the transistors. Cf and A come from two equal charges injected at the bare input and with the sensor's 23.25 pF added, because one step fixes only their product. The differentiator's time constant is fitted at the shaper's first stage, so that a change in either stage shows in its own parameter.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cf, chain c / nc (fF) | 508.9 / 508.6 | 574.9 / 574.6 | 448.7 / 448.5 |
| Ct, chain c (fF) | 493.6 | 560.8 | 431.4 |
| A, charge amplifier c | 39,200 | 38,700 | 35,300 |
| Own input capacitance (pF) | 16.95 | 17.38 | 16.66 |
| Loop crossover with the sensor (MHz) | 5.1 | 6.0 | 4.4 |
| I0 (pA) | 125.6 | 119.1 | 158.9 |
| Reset decay tau_r (us) | 136.8 | 125.8 | 98.7 |
| Follower gain | 0.974 | 0.975 | 0.972 |
| a_c / a_nc at G = 1 | 0.9875 / 0.9869 | 0.9889 / 0.9882 | 0.9862 / 0.9846 |
| a_nc at G = 0.62 / 0.51 | 0.6128 / 0.5054 | 0.6133 / 0.5057 | 0.6119 / 0.5047 |
| Shaper gain K | 16.72 | 16.69 | 16.75 |
| tau1 / tau2 / tau3 (us) | 1.00 / 0.83 / 1.34 | 1.23 / 1.00 / 1.68 | 0.78 / 0.68 / 1.02 |
| Baseline v_bl (mV) | 479.2 | 456.6 | 499.1 |
| Trigger offset v_os (mV) | 0.14 | 0.19 | -0.01 |

| Shaped peak, 27 fC | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| CPG event at G = 1, transistors / model (mV) | 208.39 / 207.83 | 184.95 / 184.56 | 234.87 / 234.15 | |
| Model against transistors (%) | -0.27 | -0.21 | -0.31 | within 3 |
| Single grid at G = 0, model against transistors (%) | -0.19 | -0.19 | -0.30 | |

![Model and transistors](model.png)

The CPG event at tt on the transistors and on the model (model bench of the sign-off run). Each corner of the model bench takes about 70 s of CPU.

The loop crossover is that of the model's one pole, fitted to the rise with the sensor attached. The stability bench finds the charge amplifier's unity-gain frequency at 3.9 MHz at tt, because the real amplifier has more than one pole. The I0 here is the asymptote of the tanh, and lies above the decay bench's figure, which is read from the slope after a 20 fC step.

Without mismatch the model also splits its G error. At tt it puts the error at 0.62 at -0.25% (capacitor ratio +0.08%, resistor ratio -0.27%, loop gain 0.00%, crosstalk -0.07%), against -0.16% from the matching bench without mismatch. Its terms come from DC runs of the difference stage, which see neither the two paths' settling nor the common-mode error.

## Faults

Three slips are planted in copies of the project by the sign-off runs, and each must fail a check that passes without it.

| Fault | Slip | Caught by | Seen in the run |
|---|---|---|---|
| Capacitor unit on the wrong chain | One entry of the capacitor array's map in the layout script names the wrong chain | LVS of the core (signoff/csa_pair.toml) | LVS fails |
| Shaper input capacitor halved | The shaper's input capacitor drawn at 38.73 um square in place of 54.77 um | The gain row at G = 0 (signoff/empra.toml) | 3.94 mV/fC at tt, against 6.4 at least |
| Difference inputs swapped | The channel netlist joins out_nc to the difference amplifier's c input and out_c to its nc input | The model's row (signoff/empra.toml) | -199.7% at tt |

The core is simulated from its layout, so its schematic reaches no channel run, and the circuit slip is planted in the shaper. The model follows the blocks, so a slip in a block moves both. With the shaper's input capacitor halved, the model bench reads K = 8.34 against 16.72 at tt, and the stage 1 gain -0.51 against -1.03, while tau1 stays at 1.00 us, and the model still agrees with the transistors (-0.18% on a CPG peak of 104.3 mV). A slip in how the channel joins its blocks is seen by the transistors alone, so that is the slip aimed at the model's row. These figures and those of the last column come from `signoff sim` of the gain and model benches at tt on patched copies of the working tree of this release. The sign-off runs catch all three.

## Count rate

The reset returns each amplifier's output at a fixed current I0, so the mean electron current into a grid must stay below I0. With the lowest I0 of the corners (88 pA at ss_cold), that is about 3.2 kcps of 27 fC events, or 0.9 kcps of 100 fC events. Above that rate the amplifier walks to its rail.

## Recovery

After power-up from 0 V with every capacitor discharged, the channel needs about 0.2 s before the CSA outputs are within 5 mV of their final level, and a 1 pC overload leaves the shaped output more than 5 mV off its baseline for 1 to 2 ms. [recovery.md](recovery.md) gives the figures at each corner.

## Plots

![Shaped pulses at G = 0](pulses.png)

Shaped pulses from 5 to 100 fC at G = 0, at tt (linearity bench of the sign-off run).

![Output noise density](noise.png)

Noise density at the shaper output at G = 0 and G = 1, at tt (noise bench of the sign-off run). The rise below 1 kHz is the shaper op-amps' own flicker noise, which the CR stage does not differentiate because it follows the input capacitor.

The plots are written by `make plots` (empra/plot.py) from the sign-off run's traces.
