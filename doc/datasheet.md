# EMPRA datasheet

EMPRA reads both anode grids of a co-planar grid CdZnTe sensor. Each grid is AC-coupled through 1 nF to its own charge-sensitive amplifier with a continuous reset. The two amplifiers' buffered outputs feed a difference amplifier whose output is c - G nc, with G switched between 1, 0.62, 0.51 and 0. A CR-RC² shaper (three real poles at 1 us) forms a positive pulse on the baseline, and a continuous-time comparator drives trig high while the pulse is above vth. One bench current of 10 uA biases the whole channel.

The two charge amplifiers are drawn as one common-centroid core. Every figure in this sheet comes from the sign-off run of this release (`make signoff`), in which the core is simulated from its extracted layout and the other four cells from their schematics, unless its table names another run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in_c, in_nc | input | Collecting and non-collecting grid, each through its 1 nF coupling capacitor |
| tp | input | Test pulse. Rests at 0 V. A step down by Q/500 fF injects charge Q of electron sign into each enabled chain. |
| ten_c, ten_nc | input | Test capacitor enables, active high. A disabled test capacitor is grounded. |
| ga, gb, gc | input | Relative gain: 111 for G = 1, 110 for 0.62, 100 for 0.51, 000 for 0 |
| vth | input | Trigger threshold. Set it to the measured baseline of shape plus 35 mV. |
| ibias | input | 10 uA into the pin |
| shape | output | Shaped pulse, positive, on a baseline of about 0.48 V at tt |
| trig | output | High while shape is above vth, rail to rail |

Change G and the test enables only while tp rests at 0 V, so that the switching injects no charge. Note that the non-collecting chain stays powered at G = 0.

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

The peaking time and ENC at G = 1 miss their stretch rows at ss_cold and ff_hot. Both follow the shaper's time constants, which are res_high_po times MIM and move by 1.6 to 1 over the corners. [crossings.md](crossings.md) gives every figure at the crossings of process, supply, temperature and passives.

## Matching

Twenty fixed-seed mismatch samples at each corner. The rows are judged at the mean plus and minus 3 sigma, and the table gives the bound farther from zero, or for the trigger the bound nearer to it.

| Figure | tt | ss_cold | ff_hot | Specification |
|---|---|---|---|---|
| Residual of 27 fC on both grids at G = 1, of the single-grid peak (%) | 0.43 | 0.48 | 0.53 | within 2 |
| G at 0.62, error from nominal (%) | -0.41 | -0.62 | -0.45 | within 3 |
| G at 0.51, error from nominal (%) | 0.57 | -0.52 | 0.52 | within 3 |
| Charge amplifier step difference, 27 fC on both grids, of the collecting chain's step (%) | -0.28 | -0.27 | -0.32 | within 2 |
| Trigger at baseline + 35 mV, margin above the trip point for 8 fC (mV) | 22.9 | 15.7 | 30.8 | 0 or more |
| Trigger at baseline + 35 mV, margin below the trip point for 2 fC (mV) | 14.7 | 16.7 | 12.8 | 0 or more |
| Trigger input offset, sigma (mV) | 1.55 | 1.56 | 1.54 | |

The step difference comes from the sign-off run of signoff/csa_pair.toml, whose bench holds the extracted core with the bias cell and the difference network as schematics. G is measured through the test capacitors, from the shaped peaks of 27 fC injected into each chain in turn.

Without mismatch, at tt, the residual is 0.08% on the extracted core (`signoff sim` of the matching bench with `--samples 0`). On the schematic it was 0.49% while the difference network's feedback switches sat at the amplifier's inverting input, with a 2.67 mV spike at the difference output while both charge amplifiers rose together. With the switches at the output end of their strings it fell to 0.13% and the spike to 0.42 mV (the same bench on the schematic before and after the change).

## Drawn core

![Layout of csa_pair](layout.png)

csa_pair is drawn by layout/csa_pair.tcl and covers 0.113 mm². Its sixteen 7.5 um MIM units (four each of Cf_c, Cf_nc, Ct_c and Ct_nc) form one 4 x 4 array, in which each group's centroid lies at the array's centre, inside a ring of dummy units whose plates are shorted and tied to vss. Under it, each input device is four segments of 600/1.5 um in a 2 x 4 block (ABBA over BAAB), with a dummy device at each end of both rows. The rest of chain c is placed to the left, and chain nc is its mirror image to the right, stubs and tracks included. The core passes the kit's DRC with no error and matches its schematic in LVS.

The extraction adds 0.48 pF to each input (480 fF at in_c and 483 fF at in_nc): 0.22 pF to vss, 0.17 pF to the fold node (the fringe between the input segments' gates and drains), 29 fF to vo and 23 fF to the test node. Of the last two, about 23 fF each is a fringe between the MIM plates that Magic extracts on top of the perimeter term of the kit's MIM model, so the units are sized to put the gain at 7.9 mV/fC on the extracted core. The inputs couple to each other by 17 fF.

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

The schematic column comes from the same sign-off configuration without the core's layout key, run at the same commit. The schematic gain is higher because the units are sized for the extracted core, and at ff_hot it would miss the gain row. ENC rises by 4 to 5% with the added input capacitance.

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
