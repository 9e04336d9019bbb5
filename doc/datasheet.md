# EMPRA datasheet

EMPRA reads both anode grids of a co-planar grid CdZnTe sensor. Each grid is AC-coupled through 1 nF to its own charge-sensitive amplifier with a continuous reset. The two amplifiers' buffered outputs feed a difference amplifier whose output is c - G nc, with G switched between 1, 0.62, 0.51 and 0, and set finely from 1 down to 0.70 in steps of 0.02. A CR-RC² shaper (three real poles at 1 us) forms a positive pulse on the baseline, and a continuous-time comparator drives trig high while the pulse is above vth. One bench current of 10 uA biases the whole channel.

The two charge amplifiers are drawn as one common-centroid core. A behavioural model of the whole channel in Verilog-A follows the transistors within 1% from 2 to 100 fC, at every code it is compared at, and within 20 ns in the trigger's timing. Every figure in this sheet comes from the sign-off run of this release (`make signoff`, with `signoff run signoff/csa_pair.toml` for the core's own rows), in which the core is simulated from its extracted layout and the other four cells from their schematics, unless its table names another run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in_c, in_nc | input | Collecting and non-collecting grid, each through its 1 nF coupling capacitor |
| tp | input | Test pulse. Rests at 0 V. A step down by Q/500 fF injects charge Q of electron sign into each enabled chain at the test capacitor's nominal 500 fF. The MIM corner moves it (Ct of 431 fF at ff_hot and 561 fF at ss_cold in the model bench's fit), so the test pulse gives relative, not absolute, charge. |
| ten_c, ten_nc | input | Test capacitor enables, active high. A disabled test capacitor is grounded. |
| ga, gb, gc | input | Relative gain: 111 for G = 1, 110 for 0.62, 100 for 0.51, 000 for 0 |
| gf0, gf1, gf2, gf3 | input | Fine relative gain, a binary count gf with gf0 the least bit. With ga gb gc = 111, G = 1 - 0.0201 gf. It acts only while gc = 1. Hold it at 0000 for the coarse codes. |
| vth | input | Trigger threshold. Set it to the measured baseline of shape plus 35 mV. The baseline follows vdd (vbl is 2/7 of vdd), so measure it again whenever the supply moves. |
| ibias | input | 10 uA into the pin |
| shape | output | Shaped pulse, positive, on a baseline of about 0.48 V at tt |
| trig | output | High while shape is above vth, rail to rail |

Change G (ga to gc and gf0 to gf3) and the test enables only while tp rests at 0 V, so that the switching injects no charge. Note that the non-collecting chain stays powered at G = 0.

## Characteristics

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| Gain at G = 0, 27 fC (mV/fC) | 7.87 | 6.98 | 8.89 | 6.4 to 9.6 |
| CPG event peak, 27 fC, G = 1 (mV) | 208.4 | 185.0 | 234.9 | 172.8 to 259.2 |
| Peaking time (us) | 2.16 | 2.62 | 1.73 | 1.6 to 2.4 (stretch) |
| ENC at G = 0 (e- rms) | 876 | 825 | 947 | 1000 or less |
| ENC at G = 1 (e- rms) | 1330 | 1218 | 1481 | 1400 or less (stretch) |
| INL to 100 fC (% FS) | 0.060 | 0.052 | 0.066 | 0.5 or less |
| Reset decay time constant (us) | 123 | 126 | 94 | 50 or more |
| Reset current I0 (pA) | 93 | 88 | 118 | |
| Replica sink level (V) | 0.32 | 0.17 | 0.44 | 0.1 or more |
| Phase margin, CSA (degrees) | 76.2 | 76.7 | 76.8 | 45 or more |
| Phase margin, difference amplifier and its reference buffer, the smaller (degrees) | 59.4 | 59.5 | 60.6 | 45 or more |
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
| Collecting chain, the rest (folded cascode's current source and sink, the core's bias mirrors) | 338 | 14.9% |
| Non-collecting chain | 178 | 4.1% |
| Difference amplifier | 166 | 3.6% |
| Shaper | 406 | 21.5% |
| Bias cell | 219 | 6.2% |
| Trigger and bench sources | 13 | 0.0% |
| All, in quadrature | 876 | |

Within the collecting chain's rest, the folded cascode's current source (pbs_c, 221 e-) and sink (nbs_c, 183 e-) lead, followed by the core's own bias mirrors on nb_c, pcas_c and ib_c (99, 98, 67, 57 and 52 e-). The follower gives 6 e-. In the shaper, stage 1's feedback resistor (205 e-) and stage 2's resistor from its middle node to the op-amp's input (202 e-) lead, then the resistor from o1 into the middle node (141 e-) and the two op-amps, whose mirror and input devices give 65 to 112 e- each. These members come from `make noise-split` at tt on the working tree of this release, which lists each group by member with the fingers of one device summed on their nets.

The largest single sources are the bulk current's shot noise on the collecting grid (311 e-), two of the shaper's resistors (205 and 202 e-), the collecting grid's bias resistor (195 e-) and the bias cell's mirror for the collecting chain (158 e-).

The peaking time and ENC at G = 1 miss their stretch rows at ss_cold and ff_hot. Both follow the shaper's time constants, which are res_high_po times MIM and move by 1.6 to 1 over the corners. [crossings.md](crossings.md) gives every figure at the crossings of process, supply, temperature and passives.

## Matching

Twenty fixed-seed mismatch samples at each corner. The rows are judged at the mean plus and minus 3 sigma, and the table gives the bound farther from zero, or for the trigger the bound nearer to it.

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| Residual of 27 fC on both grids at G = 1, of the single-grid peak (%) | 0.49 | 0.51 | 0.59 | within 2 |
| G at 0.62, error from nominal (%) | -0.47 | -0.54 | -0.48 | within 3 |
| G at 0.51, error from nominal (%) | -0.38 | -0.47 | -0.41 | within 3 |
| Charge amplifier step difference, 27 fC on both grids, of the collecting chain's step (%) | -0.25 | -0.24 | -0.29 | within 2 |
| Trigger at baseline + 35 mV, margin above the trip point for 8 fC (mV) | 24.7 | 17.4 | 32.5 | 0 or more |
| Trigger at baseline + 35 mV, margin below the trip point for 2 fC (mV) | 16.7 | 18.7 | 14.8 | 0 or more |
| Trigger input offset, sigma (mV) | 0.94 (20 samples; 1.55 on the draw before the fine G) | 0.94 | 0.94 | |

Budget a threshold with the larger of the two.

The step difference comes from the sign-off run of signoff/csa_pair.toml, whose bench holds the extracted core alone. Bench currents at the levels that the bias cell delivers at tt, each with the bias cell's output resistance at that pin, feed its bias pins, and res_high_po strings equal to the difference network's input at G = 1 load its outputs. G is measured through the test capacitors, from the shaped peaks of 27 fC injected into each chain in turn. Each pulse run has a quiet twin with the same switches and no charge, whose shaped output is subtracted, because every transient starts with a small settling wave of its own, about 0.05 mV at the shaped peak.

Without mismatch, at tt, the residual is 0.08% on the extracted core (`signoff sim` of the matching bench with `--samples 0`). On the schematic it was 0.49% while the difference network's feedback switches sat at the amplifier's inverting input, with a 2.67 mV spike at the difference output while both charge amplifiers rose together. With the switches at the output end of their strings it fell to 0.13% and the spike to 0.42 mV (the same bench on the schematic before and after the change).

### Split of the G error

The matching bench splits each G error into four terms, from the same runs and the same mismatch draw as the error itself. The model bench splits its own G error into the same four terms without mismatch, so that the two can be set side by side. Each term is defined below, with g the ratio of the difference stage's two gains and F = 0.5 the share of diff fed back to its inverting input. The four add to the G error to first order.

| Term | Definition | Matching bench | Model bench |
|---|---|---|---|
| Capacitor ratio | v_nc/v_c - 1, the two core output steps for equal charge through each chain's own test capacitor | Both test-pulse runs, read at the collecting pulse's shaped peak | Ct times the charge gain A/(Cf(1 + A) + C_T) of each chain, with the sensor's 23.25 pF in C_T |
| Resistor ratio | g/G - 1, with each gain taken from core output to diff and the amplifier's input error e added back as e/F | Solved from both runs | Each follower's gain times the difference stage's DC gain from that input at the code, with e from the same DC run |
| Loop gain | e_c/(F·d_c) - e_nc/(F·d_nc), with d the diff step of each run | Both runs | The DC runs of each input |
| Crosstalk | g·x_c - x_nc/g, with x the other core's step over the pulsed core's | Both runs | x = C_x·(other chain's charge gain)/A, where C_x = 13.35 pF is the charge that the sensor puts into one held input per volt on the other |

Both capacitor ratios hold the charge amplifiers' own loop gain, which one step cannot separate from Cf. Both resistor ratios hold the followers' gain and output resistance, because the gains are taken from the core outputs.

The crosstalk definition was checked on the matching bench itself, with its two charge amplifiers replaced by ideal voltage gains of A = 16,700, with Cf = Ct = 500 fF and 17 pF at each input (benches/split_ideal.sp, run by `signoff sim benches/records.toml split_ideal --corner tt --samples 0`). The bench read a crosstalk term of -0.1582% at 0.62 and -0.2305% at 0.51, and the formula gives -0.1583% and -0.2306% from the same A and the bench's own g. Its capacitor ratio read 0.0000%, as two identical amplifiers must give.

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

Each row is measured as the matching bench measures G, from the shaped peaks of 27 fC through each test capacitor in turn with quiet twins (`make fine`, run build/fine). The collecting chain's peak moves by only 0.33% from gf = 0 to 15 (214.24 to 214.94 mV), most likely the collecting pulse's crosstalk into the nc chain, which a smaller G subtracts less of. The test capacitors' own ratio, about +0.05%, is part of every figure. [gcodes.md](gcodes.md) gives every code with its spread in mismatch samples at three corners, and the ENC at each code (1330 e- at gf = 0 down to 1156 e- at gf = 15, at tt). Its sum of branch shares reads above the direct G where a code steers several branches, and its own check of the sum is given there.

The fine G costs 692 more units, a larger main compensation capacitor (5.6 pF in place of 3.9 pF, which holds the main loop's phase margin at 59 degrees against the strings' lag) and more CPU time in every run of the channel (at tt, 118 s in place of 111 s for the matching bench and 205 s in place of 166 s for the stability bench, `signoff sim` with `--samples 0` on a shared machine).

Every figure of the Characteristics and Matching tables comes from the sign-off run with the fine G in place. The samples draw other values than before the fine G, because the network holds more devices. Without mismatch the residual at G = 1 is 0.107% at tt, 0.077% at ss_cold and 0.231% at ff_hot, against 0.081%, 0.062% and 0.196% before (`signoff sim` of the matching bench with `--samples 0` at each corner). The network's strings delay and ring the difference stage's step, so the model's difference stage is a second-order lag fitted to that step.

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

model/empra.va is a continuous-time Verilog-A model of the whole channel, compiled by OpenVAF. Its ports are the channel's (in_c, in_nc, tp, ten_c, ten_nc, vth, shape, trig, and a ground), and G, the supply and every block figure are parameters. Each chain is a charge amplifier of finite gain A with one pole and its own input capacitance, so that the sensor model's charge division happens at its input as at the transistors'. Its feedback charge is Cf·v + cx·vx·tanh(v/vx), because the transistors' charge gain moves by 1.4% between 2 and 100 fC. The reset discharges at I0·tanh(v/(2·n·UT)), and the follower has its gain. The difference stage forms a_c·v_c - a_nc·v_nc, each path through its own second-order lag, with a_c and a_nc fitted at all eight codes and interpolated linearly in G between the codes' nominal values (0, 0.109, 0.382, 0.491, 0.509, 0.618, 0.891 and 1), so G can be set anywhere from 0 to 1 on the model card. The shaper is K·s·tau1/((1 + s·tau1)(1 + s·tau2)(1 + s·tau3)) on the baseline v_bl. The trigger is a lag into an integrator that limits at 1 mV input-referred, then a tanh decision with one output pole, so its delay grows as the overdrive falls, as the comparator's does.

The model bench (`python3 -m empra.model`, a command bench of the sign-off run) fits every parameter to block runs at the corner being signed off, compiles the model, and runs the CPG event of the function bench and the 27 fC event of the gain bench on both the model and the transistors. Cf and A come from two equal charges into the bare inputs and with the sensor joined, because one step fixes only their product. Both inputs take the charge at once, so the 14 pF between the grids carries almost nothing, and the sensor adds its 1 nF in series with 10 pF (9.90 pF) at each input. A is that capacitance over the change of q/v between the two steps. Bare steps of 2 and 100 fC give cx and vx. The difference stage's lag, a time constant and a damping, is fitted to the step from out_c to diff, and the skew between its two paths to the difference output during the joined step at G = 1. The differentiator's time constant is fitted at the shaper's first stage, so that a change in either stage shows in its own parameter, and K is then scaled by 0.25 to 0.40% so that the fitted pulse keeps the shaper's own peak. The trigger's offset, lag and integration time are fitted together to its firing times on three shaped steps (46 and 67 mV above the baseline, and the large step's pulse of about 210 mV) and on the slow threshold ramp.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cf at 27 fC, chain c / nc (fF) | 508.3 / 508.0 | 574.2 / 574.0 | 448.1 / 447.8 |
| Cf, cx, vx of chain c (fF, fF, mV) | 506.6, 6.9, 12.5 | 573.1, 3.9, 13.9 | 445.8, 11.1, 12.4 |
| Ct, chain c (fF) | 493.6 | 560.8 | 431.4 |
| A, charge amplifier c / nc | 16,250 / 16,220 | 16,110 / 16,080 | 15,040 / 15,020 |
| Own input capacitance (pF) | 16.95 | 17.38 | 16.66 |
| Loop gain and crossover with the sensor (MHz) | 200, 3.44 | 221, 4.04 | 165, 2.92 |
| I0 (pA) | 125.5 | 119.0 | 158.6 |
| Reset decay tau_r (us) | 136.8 | 125.8 | 98.7 |
| Follower gain, c / nc | 0.9736 / 0.9731 | 0.9753 / 0.9750 | 0.9715 / 0.9709 |
| a_c / a_nc at G = 1 | 0.9875 / 0.9869 | 0.9889 / 0.9882 | 0.9862 / 0.9846 |
| a_nc at the codes 110 / 100 | 0.6129 / 0.5054 | 0.6133 / 0.5057 | 0.6119 / 0.5047 |
| Difference stage time constant (ns), damping, and skew of the nc path (ns) | 48.4, 0.61, +0.68 | 49.5, 0.61, +0.54 | 46.9, 0.62, +0.95 |
| Shaper gain K | 16.75 | 16.72 | 16.80 |
| tau1 / tau2 / tau3 (us) | 1.00 / 0.83 / 1.34 | 1.23 / 1.00 / 1.68 | 0.78 / 0.68 / 1.02 |
| Baseline v_bl (mV) | 479.2 | 456.6 | 499.1 |
| Trigger offset, lag, integration time (mV, ns, ns) | -0.53, 38.0, 933 | -0.45, 42.7, 780 | -0.74, 33.7, 1073 |

| Shaped peak, 27 fC | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| CPG event at G = 1, transistors / model (mV) | 208.41 / 208.07 | 184.98 / 184.68 | 234.90 / 234.50 | |
| Model against transistors (%) | -0.16 | -0.16 | -0.17 | within 3 |
| Single grid at G = 0, model against transistors (%) | -0.11 | -0.14 | -0.28 | |

These come from the model bench of the sign-off run. Before the gain fit used the capacitance that the joined step really adds, and before the fine G, the same row read -0.27%, -0.21% and -0.31%. The corrected gain, 2.35 times lower, adds about 0.28% to the model's charge deficit with the sensor, and scaling K to the shaper's own peak gives back about 0.3%. Each corner of the model bench takes about 3.5 to 4.5 minutes of CPU, most of it in the block runs.

![Model and transistors](model.png)

The CPG event at tt on the transistors and on the model (model bench of the sign-off run, plotted by `make plots`).

The model's loop gain with the sensor is A·Cf/C_T with the 23.25 pF that the sensor adds at one input while the other is held, as in the stability bench. Its crossover is that of the model's one pole, fitted to the loaded rise. At tt the stability bench's probe finds the crossover at 3.9 MHz against the model's 3.44 MHz, and a return ratio of 35.5 at 100 kHz and 3.9 at 1 MHz against the model's 34.1 and 3.5. Below 50 kHz the probe's return ratio levels off at about 90 (at 5 to 20 kHz), while the model's one pole gives 130 to 200, so the model's amplifier holds the charge gain of a step but not the loop's shape at low frequencies. The step's A was checked directly: 27 fC into in_c alone with the sensor joined moves in_c by -3.09 uV for a 52.7 mV step, which is A = 17,000. The I0 here is the asymptote of the tanh, and lies above the decay bench's figure, which is read from the slope after a 20 fC step.

Without mismatch the model splits its G error into the matching bench's four terms. At tt the two read as below (model bench, and `signoff sim` of the matching bench with `--samples 0`).

| Term (%) | 0.62, matching bench | 0.62, model | 0.51, matching bench | 0.51, model |
|---|---|---|---|---|
| Capacitor ratio | +0.053 | +0.084 | +0.050 | +0.084 |
| Resistor ratio | -0.084 | -0.249 | +0.079 | -0.077 |
| Loop gain | -0.067 | -0.068 | -0.067 | -0.068 |
| Crosstalk | -0.011 | -0.161 | -0.026 | -0.234 |
| Sum | -0.109 | -0.394 | +0.036 | -0.295 |

The matching bench's column comes from its run before the fine G and the model's from the model bench of the sign-off run. The loop-gain terms agree. The model's crosstalk is that of the sensor alone, checked on ideal amplifiers above. The transistors' is fourteen times smaller at 0.62, and the core couples its own chains as well: 27 fC into in_c alone moves vo_nc by 45 uV for a 52.7 mV step, where the sensor alone would give 82 uV, and a test pulse through Ct_c moves in_c by +1.41 uV, against the sign of the charge. The extracted core holds 0.74 fF between the c test node and in_nc, 0.28 fF between vo_c and in_nc and 1.86 fF between the c fold node and in_nc, none of which the model has. The resistor terms differ by about 0.16% at both codes, which is not explained here. With both, the model's sum of terms lies 0.29% below the bench's at 0.62 and 0.33% below at 0.51.

### Events outside the fit

The model_events bench (`python3 -m empra.events`, a command bench of the sign-off run) makes the same fit as the model bench, then runs twelve events on the transistors in one ngspice session and the same events on the model: 2, 8, 27 and 100 fC on the collecting grid at G = 0 with a quiet twin, the CPG event at the codes 111, 101, 110 and 100, 27 fC on both grids and on the collecting grid alone at G = 1 with a quiet twin, and the trigger's firing time on 8 fC with the threshold 35 mV above the baseline. The residual is read as the matching bench reads it. Its rows are the project's own, in signoff/empra.targets.toml.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| 2 fC at G = 0, model against transistors (%) | +0.12 | -0.02 | +0.09 | within 1 |
| 8 fC (%) | -0.16 | -0.23 | -0.24 | within 1 |
| 27 fC (%) | -0.17 | -0.14 | -0.30 | within 1 |
| 100 fC (%) | -0.13 | -0.02 | -0.19 | within 1 |
| CPG event at G = 1 / 0.891 / 0.618 / 0.509 (%) | -0.17 / -0.16 / -0.14 / -0.13 | -0.16 / -0.16 / -0.16 / -0.16 | -0.17 / -0.17 / -0.18 / -0.18 | within 1 |
| Residual at G = 1, transistors / model (% of the single-grid peak) | 0.107 / 0.079 | 0.077 / 0.064 | 0.231 / 0.193 | |
| Residual error over its allowance | -0.89 | -0.55 | -0.56 | within 1 |
| Trigger on 8 fC, transistors' firing time from the event (ns) | 1224 | 1547 | 961 | |
| Trigger, model against transistors (ns) | -13.2 | -3.0 | -15.4 | within 20 |

The residual's allowance is 30% of the transistors' residual or 0.02% of the single-grid peak, the larger. Each figure comes from the model_events bench of the sign-off run. A corner takes about 5 to 6 minutes of CPU: about 4 in the block runs and the fit, 1.6 in the twelve transistor events (one ngspice session) and 0.3 s in the model's, so the model runs the events about 300 times faster.

![Residual and trigger, model and transistors](model_events.png)

The residual of 27 fC on both grids at G = 1, and the 8 fC pulse with its trigger, at tt (model_events bench of the sign-off run, plotted by empra/plot.py as `make model-events` plots its own run). The transistors' residual is a fast pulse that the shaper turns into a bump near 1 us after the event, which the model has through the skew of its nc path. With the fine G in the network, the model's bump peaks about 26% lower than the transistors' at tt and falls more slowly, so its shape is followed less closely than its size.

The model's peaks and trigger reached their targets in three versions before the fine G. The first put the model 1.46% high on 2 fC and 1.00% low on 100 fC at ff_hot (0.73% and -0.70% at tt), so two rows missed at ff_hot. The feedback charge's dependence on level and the nc follower's static share brought every figure within 1%, the worst -0.83% on 27 fC at ff_hot, with a level offset of -0.3 to -0.6% at every charge. Scaling K to the shaper's own peak then took out 0.3% of that offset. With the fine G, the difference stage became a second-order lag, because the network's strings delay and ring its step beyond what one pole can follow. The trigger's lead then grew to 13 ns at tt and 15 ns at ff_hot, inside the 20 ns target, and the residual's error to -0.89 of its allowance at tt.

## Faults

Three slips are planted in copies of the project by the sign-off runs, and each must fail a check that passes without it.

| Fault | Slip | Caught by | Seen in the run |
|---|---|---|---|
| Capacitor unit on the wrong chain | One entry of the capacitor array's map in the layout script names the wrong chain | LVS of the core (signoff/csa_pair.toml) | LVS fails |
| Shaper input capacitor halved | The shaper's input capacitor drawn at 38.73 um square in place of 54.77 um | The gain row at G = 0 (signoff/empra.toml) | 3.94 mV/fC at tt, against 6.4 at least |
| Difference inputs swapped | The channel netlist joins out_nc to the difference amplifier's c input and out_c to its nc input | The model's row (signoff/empra.toml) | -199.7% at tt |

The core is simulated from its layout, so its schematic reaches no channel run, and the circuit slip is planted in the shaper. The model follows the blocks, so a slip in a block moves both. With the shaper's input capacitor halved, the model bench reads K = 8.36 against 16.77 at tt, and the stage 1 gain -0.51 against -1.03, while tau1 stays at 1.00 us, and the model still agrees with the transistors (-0.21% on a CPG peak of 104.3 mV). A slip in how the channel joins its blocks is seen by the transistors alone, so that is the slip aimed at the model's row. These figures and those of the last column come from `signoff sim` of the gain and model benches at tt on patched copies of the working tree of this release. The sign-off runs catch all three.

## Choosing G

The G that gives the narrowest 662 keV line depends on how far the electrons drift before they are trapped. `make gsweep` finds it for four trapping cases, on the model fitted at one corner, with the noise taken from the transistors. [gsweep.md](gsweep.md) holds the figures of its last run and the plot of the FWHM against G.

The sensor is the CPG crystal that the specification's sensor model stands for. Depth z runs from the cathode (0) to the anode grids (1). The collecting and non-collecting grids have the weighting potentials phi_c = z/2 + w/2 and phi_nc = z/2 - w/2, with w = exp(-(1 - z)/delta) in the grids' near field. Each carrier induces q(t)·v·dphi/dz on each grid while it drifts and decays with its trapping time, the electrons toward the anode and the holes toward the cathode.

| Quantity | Value |
|---|---|
| Thickness, bias | 7 mm, 1000 V |
| Electrons | mu = 1225 cm²/Vs (400 ns across the crystal), mu·tau = 3e-3, 6e-3, 1e-2 and 3e-2 cm²/V |
| Holes | mu = 100 cm²/Vs, mu·tau = 5e-5 cm²/V |
| Near field delta | 0.02 of the thickness, and 0.07 as a sensitivity case |
| Events | 662 keV, single-site, 142,700 pairs, uniform in depth, Fano factor 0.1 |

Each depth's event becomes two PWL currents out of grid_c and grid_nc. They are sampled every 2 ns, every 1/40 of delta along the path inside the near field, and with a 40 ps ramp at each carrier's start and arrival, so that the electrons' last 10 ns at the anode are resolved. The run checks that the charge which ngspice integrates from each PWL matches the PWL's own within 0.2%, and that the PWL matches the closed-form charge of its carriers within 0.1% of the event.

One deck at each depth holds a sensor and a model instance for every pair of mu·tau and G, all driven by that depth's currents through current-controlled copies. G runs from 0 to 1 in steps of 0.02 and takes every code as well. The depths are every 0.025 of the thickness, and every 0.005 over the last 0.05 before the anode, 49 in all. The shaped peak of each event is read above its baseline, and a pulse still above 30% of its peak at the end of the run is refused.

The ENC at each code is measured on the transistors by the noise bench's method, a 27 fC pulse on grid_c for the signal and `.noise` at the shaper output. Between the codes, ENC² is fitted as a quadratic in G with a linear term, because each input's series noise also drives the other grid through the 14 pF. The ENC is charge on grid_c alone, so it is turned into volts at each G with the model's own single-grid gain.

The line is formed from 20,001 events uniform in depth, whose peaks are interpolated linearly between the simulated depths. It is blurred by a Gaussian that holds the ENC and the Fano term, and is scaled so that its mean inside its FWHM lies at 662 keV. The FWHM is read between the half-maximum crossings nearest the maximum, each interpolated between samples. At strong trapping a low G gives a narrow peak of near-cathode events on a broad continuum, which a width alone would choose. So the run also gives the share of events inside the FWHM, and the best G is the narrowest line that holds at least half of them (a Gaussian holds 76%).

Five depths at mu·tau = 6e-3 cm²/V are also run on the transistors at the best code, and their shaped peaks are set against the model's, which should agree within 1%. The codes are the eight coarse ones and the sixteen fine ones at their design G.

The table gives the sweep's results at tt with the grids' near field at 0.02 of the thickness (`make gsweep` on the working tree of this release, 24 minutes of wall time with two simulations at a time). Beside it, "A front-end ASIC for co-planar grid sensors" (section IV) measured 16 keV FWHM (2.4%) at 662 keV with G near 0.86 and a 5 us shaper. The paper's text does not give that sensor's electron mu·tau.

| Electron mu·tau (cm²/V) | First-order G | Best G | FWHM (keV) | FWHM (%) | Events inside | Best coarse code | Its FWHM (keV) | Best fine code (gf) | Its FWHM (keV) | Electronic share |
|---|---|---|---|---|---|---|---|---|---|---|
| 3e-3 | 0.72 | 0.72 | 15.5 | 2.35 | 73% | 110 (0.618) | 36.8 | 14 (0.719) | 15.6 | 89% |
| 6e-3 | 0.85 | 0.86 | 15.1 | 2.27 | 73% | 101 (0.891) | 16.7 | 7 (0.859) | 15.0 | 95% |
| 1e-2 | 0.91 | 0.92 | 14.9 | 2.26 | 73% | 101 (0.891) | 16.3 | 4 (0.920) | 14.9 | 96% |
| 3e-2 | 0.97 | 0.98 | 14.9 | 2.25 | 73% | 111 (1) | 15.3 | 1 (0.980) | 14.9 | 96% |

![FWHM against G](gsweep.png)

FWHM against G at the four mu·tau (`make gsweep` at tt). Dots mark the codes, and dotted lines hold less than half of their events inside the FWHM.

The best G lies within 0.02 of the first-order figure (lambda/T - 1)/(lambda/T + 1) at every mu·tau, and at 6e-3 cm²/V the sweep's 15.1 keV at G = 0.86 sits close to the measured 16 keV at G near 0.86. The ENC makes 89 to 96% of the width (the square of the noise-only FWHM over the square of the FWHM), so the noise work pays more than any finer G. The coarse codes lose up to 21 keV at strong trapping, where no code lies near the best G, while the fine codes lose at most 0.05 keV. At mu·tau = 3e-3 cm²/V the narrowest coarse code is 000 at 19.1 keV, a peak of near-cathode events that holds only 15% of the events inside its FWHM, which the rule above sets aside. With a near field of 0.07 the best G is the same within 0.02, the widths grow by about 0.7 keV and only about 60% of the events fall inside the FWHM, because the near-anode events form a tail. Five depths at mu·tau = 6e-3 cm²/V on the transistors at the fine code 7 agree with the model within 0.24%, and a model event takes 58 ms of CPU against 43 s on the transistors. [gsweep.md](gsweep.md) gives every figure of the run.

### Codes

[gcodes.md](gcodes.md) gives every coarse and fine code as the sum of its branches' shares, with the mean and 3 sigma over the mismatch samples at three corners (`make gcodes`), and the ENC at the coarse codes and at gf = 0, 5, 10 and 15 at tt. Choose the fine code nearest the best G of your sensor from that table. The coarse codes stay the specification's settings, with G = 0.618 and 0.509 held to their rows in every sign-off run.

## Count rate

The reset returns each amplifier's output at a fixed current I0, so the mean electron current into a grid must stay below I0. With the lowest I0 of the corners (88 pA at ss_cold), that is about 3.2 kcps of 27 fC events, or 0.9 kcps of 100 fC events. Above that rate the amplifier walks to its rail.

## Recovery

After power-up from 0 V with every capacitor discharged, the channel needs about 0.2 s, during which the charge amplifiers have little or no gain, before the CSA outputs are within 5 mV of their final level, and a 1 pC overload leaves the shaped output more than 5 mV off its baseline for 1 to 2 ms. [recovery.md](recovery.md) gives the figures at each corner.

## Plots

![Shaped pulses at G = 0](pulses.png)

Shaped pulses from 5 to 100 fC at G = 0, at tt (linearity bench of the sign-off run).

![Output noise density](noise.png)

Noise density at the shaper output at G = 0 and G = 1, at tt (noise bench of the sign-off run). The rise below 1 kHz is the shaper op-amps' own flicker noise, which the CR stage does not differentiate because it follows the input capacitor.

The plots are written by `make plots` (empra/plot.py) from the sign-off run's traces.
