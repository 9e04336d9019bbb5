Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and were given only the requirements and the plan. The findings below were fixed in the plan before design started. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reset replica cannot be biased with pfet_01v8. With its source at the CSA input level (0.62 V at ss_cold), a long pfet_01v8 needs its gate below vss to pass 100 pA at -20 C, so the reset current collapses and the decay grows to 10 ms or more.
     - fatal
     - The reset device Mf and its replica are pfet_01v8_lvt. The replica sink keeps 0.1 V or more above vss.
     - Bench decay (decay_us, sink_c_volts, sink_nc_volts, i0_pa) at every corner.
   * - R2
     - A reference with 1.7 to 3.6 kOhm of source resistance in one leg of the subtractor leaks common charge at about r/(2R), 7% at R = 10 kOhm. The followers' resistance moves G where R is small.
     - fatal
     - A unity-gain buffer drives the reference into the network. The network's legs are 50 to 100 kOhm and each follower's output resistance is at most 1% of that.
     - Bench matching (residual_pct, g062_error_pct, g051_error_pct) and bench gain, at every corner.
   * - R3
     - The kit's nfet_01v8 flicker noise dominates. A 1000 um2 input device gives 640 e- of series ENC at 36 pF, so ENC at G = 0 reaches 860 to 1080 e-.
     - serious
     - 2500 to 5000 um2 of input gate with L of 1 to 2 um.
     - Bench noise (enc_g0_e, enc_g1_e) at every corner.
   * - R4
     - At power-up the 1 nF coupling must charge through the reset's 100 pA (about 7 s), and 1 pC holds the CSA at its rail for about 10 ms.
     - serious
     - A clamp from each CSA output to its input conducts only beyond full scale. The datasheet states the count-rate ceiling.
     - Benches powerup and overload (make powerup, make overload, recorded in doc/recovery.md), and the linearity row.
   * - R5
     - At ss_cold a follower at 20 uA lifts the buffered output to 1.5 to 1.6 V at 100 fC, which starves its source and the difference amplifier at 1.7 V.
     - serious
     - A wide follower in weak inversion, lvt loads in the difference amplifier's first stage, and a level table at ss_cold.
     - Benches linearity and gain at ss_cold, and the crossing runs before the corners are closed.
   * - R6
     - A non-inverting second shaper stage leaves the shaped pulse negative, so the trigger never fires and the function row has no value. All the gain in stage 1 drives it below vss.
     - serious
     - Stage 2 is an inverting multiple-feedback low-pass with a gain of 5.1 or more, and stage 1 keeps its gain at 2.9 or less.
     - Bench function (positive pulse after the trigger fired) and bench linearity.
   * - R7
     - A rising test pulse injects hole-like charge, which the reset passes at 7 to 8 times its current, so the shaped peak loses 3 to 5% and G follows the reset mismatch.
     - minor
     - The test pulse pin rests at 0 V and steps down. Enables and G change only while it rests.
     - Bench matching (g062_error_pct, g051_error_pct).
   * - R8
     - Charge division behind the 1 nF, the Cig subtraction and the MIM edge term pull the function row below 172.8 mV at ss_cold.
     - minor
     - The measured gain is centred at tt and corner budgets come from the kit's MIM model.
     - Benches gain, function and trigger at every corner.
   * - R9
     - res_high_po and MIM move together, so the peaking time spreads by 1.61 to 1 over the corners, wider than the stretch row's window.
     - minor (stretch row)
     - None without trimming, which the specification excludes. The stretch row is printed as unmet where it misses.
     - Bench gain (peaking_us) at every corner.
   * - R10
     - Faults rerun their rows at every corner and sample, and events in one transient wait milliseconds for the reset, so CI passes 120 minutes on a 2-core machine.
     - minor
     - Each event runs in its own short transient from the operating point, and faults are aimed at short rows without samples.
     - CI's log, and the timing recorded in the README.

Second round
============

The first cut, its netlists, benches and waveforms were reviewed in the same way, and a second reading of the plan against the requirements added two cases (S1 and S2). The plan of the drawn core was then reviewed once more (S7 to S9). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Read as a CR into an amplifier pole plus two more poles, the plan's shaper was CR-RC³: it would peak at 3.0 us with about 6.6 mV/fC, and a stage 1 made of the CR alone would clip near 78 fC.
     - serious for the plan
     - None in the circuit, which already has exactly three poles: stage 1 is the input capacitor into an amplifier with R parallel to C in its feedback. The plan now says so.
     - Bench gain (peaking_us, 2.14 us at tt) and bench linearity (100 fC point) at every corner.
   * - S2
     - The reference buffer is a feedback amplifier whose load changes with G, and its loop was probed at G = 1 only. A nearly unstable buffer at G = 0 would ring where the shaper and the G = 0 subtraction hide it.
     - serious
     - The stability bench breaks every loop, the reference buffer's included, at G = 1 and at G = 0, and each figure is the smallest margin of its loops.
     - Bench stability (diff_pm_deg) at every corner. The buffer's margin falls from 84 to 77 degrees at G = 0 at tt.
   * - S3
     - The leaf schematics were written by a script as a grid of devices with a label on every pin, so no mirror, pair or feedback path could be seen.
     - serious for the design review
     - Every leaf cell is an xschem schematic drawn with wires and edited as the source, and the writer is gone.
     - A device-by-device comparison of each cell's netlist with the first cut's, and every bench.
   * - S4
     - The feedback switches of the difference network sat at the inverting input, so the two inputs settled at different speeds, which left 0.47% of residual at tt with no mismatch.
     - minor
     - The feedback switches sit at the output end of their strings, like every other branch's switch.
     - Bench matching (residual_pct) at every corner. At tt with no mismatch it fell from 0.49% to 0.13%.
   * - S5
     - The ENC row is stated on the extracted core, and wiring at the inputs adds series noise to a figure that was 7% under its limit.
     - serious
     - The inputs run on low metal with supply tracks beside them. The extraction adds 0.48 pF to each input, a third of it the fringe between the input segments' gates and drains.
     - Bench noise (enc_g0_e) on the extracted core at every corner.
   * - S6
     - Four unit capacitors carry more edge capacitance than one square, and a schematic with one capacitor does not match a layout of four units.
     - minor
     - The schematic takes the layout's units as repeated instances, and the units are sized to centre the gain on the extracted core.
     - LVS of the core, and benches gain and function at every corner.
   * - S7
     - The stability probe found its loops by instance name, so the split capacitors, the moved switches and the extracted core's renumbered devices would each void all three margins or move a wrong part.
     - serious
     - The probe chooses each loop's feedback side by net, coupling capacitors included.
     - Bench stability on the extracted core, and the probe's tests on the built netlists and on the extracted core.
   * - S8
     - The core's row drew its mismatch samples at tt only.
     - minor
     - The locked row lists tt, ss_cold and ff_hot.
     - Row chain_match at every corner.
   * - S9
     - Nothing built the layout before sign-off, so a clean clone would have no GDS and every channel row would fail.
     - minor
     - The layout is part of the build that make, make event, make signoff and CI call, and the recorded benches take the layout too.
     - CI on a clean clone, and make event in it.

Third round
===========

The channel with its drawn core was reviewed by running CI on a clean clone with an empty HOME and by reading the schematics, the layout script, the extracted netlist, the sign-off reports and the pending list (T1 to T3). The model plan was then read by a reviewer who had no part in it (T4 to T7). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The core's row was judged on the schematic, because its bench held the bias cell and the difference network, which have no layout. signoff holds a row to the extracted netlist only when every cell of its bench is drawn.
     - serious
     - The bench holds csa_pair alone. Bench currents with the bias cell's output resistance feed its bias pins, and res_high_po strings equal to the difference network's input at G = 1 load its outputs, with the channel's wire loads.
     - Row chain_match in signoff/csa_pair.toml, on the extracted netlist, with 20 samples at tt, ss_cold and ff_hot: -0.29% worst (ff_hot, 3 sigma), and signoff holds it to the extracted netlist.
   * - T2
     - The crossing script compared each figure with the limits itself, which is the check that signoff makes.
     - minor
     - A configuration outside signoff/ includes the locked limits and adds the crossing corners, and `make crossings` runs signoff on it. The document copies signoff's own table, and the script's comparison and its tests are gone.
     - `make crossings`, recorded in doc/crossings.md.
   * - T3
     - Magic extracts a capacitance between each MIM unit's plates that the kit's model may already hold in its widened plate, so the gain on silicon may be about 5% above the extracted reading, near the 9.6 mV/fC limit at ff_hot.
     - minor
     - A recorded run of the gain bench on the extracted core with that plate-to-plate capacitance taken out (`make fringe`). It reads 9.37 mV/fC at ff_hot and 8.24 at tt, against 8.89 and 7.87 on the extracted core, so both readings meet the row and the units stay as they are.
     - `make fringe` at ff_hot and tt, recorded in the datasheet.
   * - T4
     - A slip in a block moves the model and the transistors alike, because the model takes its parameters from block runs, so a fault aimed at the model's row would catch nothing. A slip in csa_pair's schematic reaches no simulation of the channel.
     - serious
     - One fault halves the shaper's input capacitor and is aimed at the gain row. The other swaps the charge amplifiers' outputs at the difference amplifier in the channel netlist, which no block run passes through, and is aimed at the model's row.
     - The two [[fault]] entries of signoff/empra.toml: the halved capacitor gives 3.94 mV/fC at tt against 6.4 at least, the swapped inputs -199.7% against 3%, and the model bench's shaper gain falls from 16.77 to 8.36 under the first.
   * - T5
     - The model bench has no mismatch, and a block deck draws its mismatch in another order than the channel, so no other bench can split a sample's G error.
     - serious
     - The matching bench prints the capacitor ratio, resistor ratio, loop-gain and crosstalk terms from the same runs and draw as its G errors, and their sum.
     - Bench matching at three corners with 20 samples, tabulated in the datasheet: the terms' sum follows the G error within 0.12% in every sample.
   * - T6
     - One charge step cannot separate Cf from the amplifier's gain, so a fit to one step would make the capacitor and loop-gain terms arbitrary.
     - minor
     - The model bench takes Cf and the gain from two equal charges into both inputs, once bare and once with the sensor joined. Both inputs move together, so the sensor adds 9.90 pF at each (1 nF in series with 10 pF), and the fit divides by that.
     - Bench model, which prints the gain, the loop gain and the crossover with the sensor: A of 15,000 to 16,500, a loop gain of 165 to 227 and a one-pole crossover of 2.9 to 4.1 MHz over the corners, against 3.9 MHz from the stability bench at tt. A test fits ideal amplifiers of known A and Cf in the bench's own deck.
   * - T7
     - The CI budget priced the channel's runs only, and left out the core's samples, its layout checks, the model bench and the faults.
     - minor
     - The core's bench is one short transient, each model-bench corner is two block sessions and two events, and the faults are aimed at rows without samples.
     - CI's log and the README's time table: a clean clone ran CI in 606 s on 8 cores with 64 min of CPU, about 210 simulations in all (142 channel runs, of which 120 are matching and trigger samples, 6 fault reruns, and 60 chain-match runs). By CPU time a 2-core machine would take about 35 minutes, which was not run.
Fourth round
============

The model, its agreement row, the G error split and the faults were read by one reviewer, and the model was run by another on events that its bench neither fits nor compares (U1 to U4). The plan beyond the specification was then read by a reviewer with the channel's datasheet, netlists and noise traces at hand (V1 to V6, of which V2 and V5 concern the choice of G and are listed here). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The model bench's loaded step puts charge into both inputs at once, so the sensor adds 9.90 pF at each, but the gain fit divided by the 23.25 pF of one input alone. A came out 2.35 times too high (39,200 at tt), and the model's charge deficit and crosstalk as much too low.
     - serious
     - The fit divides by the capacitance that the joined step adds. A is 16,700 at tt, and 27 fC into in_c alone moves in_c by -3.09 uV for a 52.7 mV step, which is A = 17,000.
     - The gain fit's test on ideal amplifiers of A = 16,700 and Cf = 500 fF in the model bench's own deck, and bench model at three corners.
   * - U2
     - The model's split of the G error and the matching bench's named different quantities alike, and the crosstalk of the two did not reconcile.
     - serious
     - One set of definitions for both benches, given in the datasheet. The crosstalk term was tested on the matching bench with ideal charge amplifiers of A = 16,700: it read -0.1582% at 0.62 and -0.2305% at 0.51, where the formula gives -0.1583% and -0.2306%.
     - `make split-ideal` (benches/split_ideal.sp), and the model's split against the matching bench's without mismatch in the datasheet.
   * - U3
     - The rest of the collecting chain, 338 e- of the ENC at G = 0 and tt, had no breakdown by device, and the datasheet named the folded cascode's current source and sink and the follower as its members, which no run showed.
     - minor
     - The noise split lists that group and the shaper by member, the fingers of one transistor and the units of one resistor summed on their nets. At tt the folded cascode's current source (221 e-) and sink (183 e-) lead, then the core's own bias mirrors on nb_c, pcas_c and ib_c (99, 98, 67, 57 and 52 e-), while the follower gives 6 e-. The datasheet names the members from that run.
     - `make noise-split` at tt, and the listing's test on synthetic devices.
   * - U4
     - The shaper fault's patch said that its input capacitor is about 1.5 pF against 3 pF, while the drawn 54.77 um square MIM is about 6 pF.
     - minor
     - The patch states the drawn values: a 38.73 um square of 3.02 pF against 54.77 um of 6.03 pF, from the kit's 2 fF/um² over the drawn side plus 0.15 um at the typical corner.
     - Reading the patch, and the fault's catch in the sign-off run.
   * - V2
     - The eight codes are too coarse for the narrowest line. The line's spread over depth grows by about half of abs(G - G_opt), so the best code gives about 18 keV at mu·tau = 6e-3 cm²/V (0.891 against 0.85) and about 40 keV at 3e-3 (0.618 against 0.72), against some 15 keV at the best G.
     - serious
     - Four pins gf0 to gf3 steer the legs of a 4-bit R-2R ladder of the same res_high_po units, which with a fixed part makes up branch c of every leg, so that G = 1 - 0.0201 gf at ga gb gc = 111 and gf = 0000 leaves the coarse codes as they were. The other three legs carry the same network with every switch on, so that all four legs lag alike.
     - `make fine` (G on the shaped pulse at gf = 0, 1, 5, 10 and 15 at tt, within 0.10% of design), `make gsweep` (the best code with and without gf, and the width each loses to its step), and every locked row in the sign-off run with the new network.
   * - V5
     - Measuring every code by the matching bench's method would cost about 62 s of CPU per code and sample, some 4 CPU-hours for the codes at 20 samples and three corners.
     - minor
     - G is linear in the steered conductance, so a recorded run measures each branch's share once per sample and sums the shares into every code, checked against a direct measurement at three codes. CI keeps the specification's two G rows.
     - `make gcodes`, recorded in doc/gcodes.md.
