Design review
=============

The plan of jiaseg was reviewed before any circuit work, against the specification and the architecture
only, by working concrete cases through it. This table keeps each finding with its failing case, its
severity, the fix or the reason for none, and the test or run of this project that covers it. The table
follows the design: when a fix or a covering run changes, its line changes with it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drain efficiency at P1dB cannot reach 28% with a resistive driver: at ss_hot and 13.5 dBm the
       resistive pull-up must charge a 2 to 2.5 pF gate bus swinging 0.7 V, so the driver draws at least
       2 pi f C V, 20 to 25 mA, and the efficiency stays near 20 to 24%.
     - serious
     - None inside the specified topology without easing a limit. The budget carries the real floor, the
       row gets three recorded design attempts (doc/attempts), and stays in signoff/pending with its
       best figure while it misses.
     - rf bench, row de_p1db at every corner
   * - 2
     - P1dB at ss_hot below the limit: a 1.45 V drain swing into 50 ohm gives 12.9 dBm at the load.
     - serious
     - Load at the drain exactly 50 ohm (shunt coil resonating the drain capacitance, series cap_cmim as
       DC block), stack sized for a 1.55 V swing.
     - rf bench, rows function_tt and p1db at every corner
   * - 3
     - PAE ratio at 9 dB back-off came to 1.0 to 1.28: the stage's dynamic current and the driver's
       reactive current do not fall with seg_sel at a fixed output.
     - serious
     - The ratio rests on the standing currents that seg_sel switches: four-segment quiescent current of
       10 to 12 mA and driver slices enabled with the segments. Three recorded attempts.
     - rf bench, row pae_backoff_ratio at every corner
   * - 4
     - The isolation inequality alone allows a series switch of some 10 mm at ff_hot, which would add
       about 10 pF to the gate bus.
     - serious
     - The inequality gives the upper bound only (multi-band thesis, Chapter II, section 3.2.3); the width
       comes from on-resistance at ss_cold. Both bounds are written beside the device.
     - isolation bench, row off_gate_margin at every corner; comment at the series switch
   * - 5
     - An on series switch with its bulk at the substrate loses most of its overdrive at the bus crest at
       ss_cold (threshold up to about 1.16 V).
     - serious
     - The series switch sits in an isolated p-well (isolbox) whose bulk is returned to the switch's
       source through 100 kohm, with the isolation well fed from vdd through 100 kohm, and its gate is
       fed through a large resistor, so all three follow the RF (see finding 15).
     - rf bench at every corner, row switch_gate_bulk
   * - 6
     - Trim range ran out at ss_cold: the reference falls to about 0.57 of nominal and the target needs
       1.72 times, beyond the old DAC span.
     - serious
     - I_DAC = I_unit (0.5 + 1.5 code/256), spanning 0.5 to 2.0 times in 0.6% steps.
     - trim bench, row iq_trimmed at every corner with ten mismatch samples
   * - 7
     - V_G and the gate bus settled too slowly: a 20 uA diode replica through Rb gave a 65 to 117 ns time
       constant against 125 ns per search step.
     - serious
     - Diode replica at about 0.2 mA, Rb about 500 ohm, bias time constant under 8 ns, tester clock 2 MHz.
       The DAC steers current instead of switching mirror gates, so a code step does not kick the
       reference, and V_G carries 20 pF so that the RF that Rb passes does not pull it down.
     - trim bench (iq_trimmed); settling of each sweep step in the rf bench
   * - 8
     - The longest run would have taken about half an hour: ngspice takes the print step as the maximum
       step, so a trim inside the RF transient runs at picosecond steps.
     - serious
     - The trim is its own transient with steps of up to 1 ns. The logic is then cut off, its outputs
       are held by bench sources, and the RF part is a second transient with a 10 ps maximum step;
       the back-off and isolation steps are short windows.
     - run times recorded in the README from the CI run
   * - 9
     - mu cannot exceed 1/abs(S22): at 0.1 GHz the series cap makes abs(S22) close to 1.
     - minor
     - Bleed resistor of 5 kohm from rf_out to ground in the output match.
     - stability bench, row mu_stability
   * - 10
     - A missing iref_trim drives the search to code 0 and still sets trim_done; an out-of-range target
       ends at 255 without notice.
     - minor
     - trim_fault flags a result at either end of the code range.
     - logic testbench, run with no reference (tb/jiaseg_trim_tb.sv, row logic_bench)
   * - 11
     - The sense replica's cascode gate came from vdd while the segments' came from vdd_pa, giving a 6 to
       12% trim error through drain-induced barrier lowering.
     - minor
     - The sense cascode takes the segments' cascode-gate node through a PMOS pass switch.
     - trim bench, row iq_trimmed
   * - 12
     - The P1dB margin of the first plan was overstated.
     - minor
     - As finding 2.
     - rf bench, row p1db

Review of the first cut
-----------------------

The first whole circuit was reviewed on its netlists, benches and the figures of its first full CI
run. These findings continue the numbering above: rows 13 to 18 are its serious findings 9 to 14,
rows 19 to 21 its minor findings in their order, and row 22 and later rows were found here while
repairing them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The chain has almost no gain: 5.4 dB of small-signal gain at tt and 1.6 dB at ss_hot, where
       the output reaches 11.6 dBm at +11 dBm of drive without compressing by 1 dB.
     - serious
     - Slices widened from 96 um to 240 um at the same bias ratio (8.4 dB at tt). A driver biased for
       more gain no longer expands to make up the stage's early compression and moved the chain's 1 dB
       point below 13 dBm, so 12 dB was not reached (doc/attempts/gain-1.md and gain-2.md).
     - rf bench, figure rf.gain_db at every corner (CI run of commit 432945b, extracted stage: 7.4 dB at tt, 3.9 at ss_hot, 8.2 at
       ss_cold, 5.9 at ff_hot, 10.3 at ff_cold)
   * - 14
     - With two segments, disabled slices keep their loads on the shared drain and their gates take
       the full input, so two segments lose 9 dB of gain and the PAE ratio is near zero.
     - serious
     - Both fixes were measured at tt: slices switched off at RF (gate shunted, load switched off)
       gave a PAE ratio of 0.24, every slice on in every setting gave 0.77 (hand runs of the macro,
       doc/attempts). Every slice now stays on; the row stays in signoff/pending.
     - rf bench, row pae_backoff_ratio at every corner (CI run of commit 432945b, extracted stage: -0.06 at ss_hot to 0.82
       at ff_cold, 0.66 at tt; pending)
   * - 15
     - The series switch's p-well was held by its junction to an isolation well tied to vdd, so
       gate to bulk reached 3.11 V (3.38 V at ff_cold) against the model card's 3.0 V.
     - serious
     - The isolation well is fed from vdd through 100 kohm and the p-well returns to the switch's
       source through 100 kohm, so both follow the RF.
     - rf bench, row switch_gate_bulk at every corner (CI run of commit 432945b, extracted stage: worst 2.29 V at ff_hot)
   * - 16
     - The off-gate margin was printed at ss_hot although the sweep never reached full drive.
     - serious
     - The isolation bench prints off_gate_margin_mv only when its sweep found the 1 dB point.
     - isolation bench, row off_gate_margin at every corner (CI run of commit 432945b, extracted stage: worst 383.0 mV at
       ff_hot)
   * - 17
     - Drain efficiency at P1dB is out of reach in this topology: the bus-charging current of the
       resistive driver equals the stage's own current, and the first cut was at 19.7%.
     - serious
     - None in the specified topology. The current split at P1dB is recorded in
       doc/attempts/de_p1db-4.md; the row stays in signoff/pending.
     - rf bench, row de_p1db at every corner (CI run of commit 432945b, extracted stage: 12.59%
       at ss_hot to 21.19% at ff_cold; pending)
   * - 18
     - CI ran 58 minutes and the rf bench 15 minutes of one core, and drive near +10 dBm stopped
       ngspice with a time step too small.
     - serious
     - Compression now comes near +6.5 dBm of drive at tt, the RF part runs as its own transient
       with trapezoidal steps, and the sweep jumps above compression once and then falls, so that each
       step settles quickly.
     - README run times from the CI run (CI run of commit 432945b: 3074 s on 8 cores with two
       record runs beside it, rf bench 487 s of one core at tt; both still over their aims)
   * - 19
     - The bias DAC was not monotonic at 2.3 V and 105 C: the bit-7 steering switch left its mirror in
       triode.
     - minor
     - Steering and dump switches widened; a DAC bench sweeps every code at 2.3 V at -40 C and
       105 C.
     - dac bench, row dac_monotonic at every corner (CI run of commit 432945b: 0 falling steps
       at every corner, 2.3 V, -40 and 105 C)
   * - 20
     - The driver's gate-drain voltage reached 2.96 V at ff_cold near P1dB.
     - minor
     - The gain repair lowers the input swing; the rf bench prints the peak.
     - rf bench, row driver_gate_drain at every corner (CI run of commit 432945b, extracted stage: worst 2.61 V at ff_hot)
   * - 21
     - The start-up figure read 0 us because it counted from the end of the ramp.
     - minor
     - The settling time counts from the moment every supply passes 90% of its final value.
     - startup bench, row startup (CI run of commit 432945b, extracted stage: worst 9.51 us at ss_hot)
   * - 22
     - V_G can source only the DAC current, about 0.28 mA, so after a rise in drive the coupling cap's
       charge returns through Rb in 50 to 100 ns and a stepped sweep upwards reads the sag as
       compression (found while repairing finding 13).
     - serious
     - V_G carries 8 pF instead of 20 pF, Rb is 250 ohm, and the driver's gate feed is 5 kohm
       from a bias diode at 120 uA. With the extracted stage, logged steps showed a settling time
       constant near 25 ns after falls too, so the replica and the DAC now run at 3/40 of the
       stage's current instead of 1/40: a 0.5 dB step is within 0.05 dB of settled after 60
       cycles (doc/failures.md). The benches jump once above compression and then fall.
     - rf, isolation and stage benches, whose steps last 60 cycles after a fall and 150 after
       a rise

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Every row can pass on schematics, because no sign-off run uses an extracted power stage.
     - serious
     - The power stage is drawn, DRC-clean and extracted, and its own configuration of kind analog
       runs the stage bench on the extracted stage at every corner. In the macro's configuration
       the stage has its layout and extraction, so every bench that holds it simulates the
       extracted stage, whose parallel fingers are merged into one device each as the schematic's
       ng is (layout/extract.py).
     - signoff/jiaseg_power_stage.toml, stage bench, row off_gate_margin; every row of
       signoff/jiaseg.toml on the extracted stage
   * - 24
     - The benches retrimmed at each corner's temperature, while the product keeps one code trimmed
       at 27 C.
     - serious
     - The rf, isolation and stability benches trim at 27 C and 2.5 V in the corner's process and
       mismatch sample and then hold the code at the corner, and print the quiescent-current error
       with that code. The trim bench keeps its trim at the corner. This fix did not hold: the
       temperature change sat in a sourced script, where ngspice ignores it (row 27).
     - row 27
   * - 25
     - The PAE ratio had no four-segment point at 9 dB back-off and did not match output powers.
     - serious
     - Both settings are measured in settled steps that bracket the output 9 dB below the
       four-segment P1dB, and each PAE is interpolated to exactly that output; a setting that does
       not bracket it leaves the ratio unmeasured.
     - rf bench, row pae_backoff_ratio; tests/test_bench_rf.py

Extracted power stage
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The extracted stage had 43 fF from each segment's drain to its cascode node, and with the
       drain's coil the cascode became a Colpitts loop: mu 0.992 at 9.4 GHz at tt, with abs(S22)
       of 1.008 (found when the macro's benches first took the extracted stage).
     - serious
     - Metal2 stripes of the common-source devices and cascodes drawn over the drains' upper half
       and the sources' lower half only, 24 fF (doc/failures.md); 28 fF with the 360 um cascodes
       of p1db attempt 9, whose source and drain straps lie 2.4 um apart.
     - stability bench on the extracted stage, row mu_stability at every corner (CI run of commit 432945b, extracted stage:
       worst 1.021 at ss_hot, 10 GHz)

Review of the built specification
---------------------------------

The whole specification, built with the power stage drawn and extracted, was reviewed on its
netlists, benches, attempt records and a clean-clone CI run of commit 22febec. Rows 27 to 32 are its
findings 15 to 20 in their order, and row 33 its minor findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The trim "at 27 C" ran at the corner's temperature: the nominal trims found 122 at ss_hot and
       196 at ss_cold in one process, because ngspice ignores option temp in a sourced script. With
       the code of a true 27 C trim held, the quiescent current drifted from -11% at -40 C to +17%
       at 105 C at tt, and from -15% to +14% in the slow process at 2.3 V (iq_temp bench, hand runs
       of commit e44c25a).
     - serious
     - The temperature changes stand in each deck's own control section around the sourced trim,
       which prints trim_temp_c and trim_vdd_v read from the circuit and ends the run when it did
       not run within 0.5 C of 27 C. The reference's degeneration is rppd and rsil in series, about
       half each, with a longer NMOS pair and the start-up current returned into the resistor, so
       that the held-code quiescent current stays within 2.4% of target over -40 to 105 C and 2.3
       to 2.7 V (iq_temp bench at tt, ss and ff, hand runs on the bias change, doc/failures.md).
     - rf, isolation, stability and model benches at every corner (trim_temp_c, paired codes);
       own row iq_held on rf.iq_held_error_pct at every corner
   * - 28
     - One deck trimmed to different codes from run to run (stability bench at ss_cold: 214, 196,
       125 and 69 in clones of one commit). ngspice's d_cosim code model compares each output with
       a record that it never initialises and drops the first 1 of an output whenever the stale
       record holds it. With the heap filled to force this, the old co-simulation shell trimmed
       to code 0 with every logic node but one held at 0 V.
     - serious
     - The co-simulation shell (not the product's RTL) takes every output high and low twice during
       reset, and each trim transient checks that all 24 bridged nodes reached both levels, or ends
       the run. Magic's extracted capacitors are sorted, so every build writes one netlist. The
       code model's fault stands in signoff/pending as a 'tool:' row with this check standing in.
     - benches/logic_check.ngs in every trim transient (logic_nodes_reached); ten trims at ss_cold
       giving one code (engineering note on the trim's reproducibility); tests/test_extract.py
   * - 29
     - P1dB at ss_hot had one recorded attempt aimed at it (11.50 dBm in the CI run of commit
       432945b).
     - serious
     - Three more records (doc/attempts, p1db attempts 4 to 6). A 25 ohm driver pull-up with the
       new coil model meets it at ss_hot (13.13 dBm) but breaks driver_gate_drain at ff_hot
       (3.18 V), so the driver was left at 40 ohm. With the new coil alone it reads 11.99 dBm
       (rf bench at ss_hot, run p1db5r_ss_hot); the row stayed in signoff/pending until attempt 7
       met it (row 35).
     - rf bench, row p1db at every corner
   * - 30
     - The coil's Q of 10 at 2.45 GHz sat wholly in its DC path (7.2 ohm in series).
     - serious
     - The coil carries the 2.6 ohm of a TopMetal2 spiral at 105 C and 1.13 kohm across it, Q 10.00
       at 2.45 GHz. The stability bench judges the lesser mu of this and the series model: 1.0261
       at tt and 1.0211 at ss_hot, trim mode, 10 GHz (runs stab_tt and stab_ss_hot).
     - rf bench at ss_hot, stability bench
   * - 31
     - The PAE ratio had two records, and a bound from the design's own currents puts it near 1.2.
     - serious
     - A third record (doc/attempts, PAE ratio attempt 3) works the bound from runs at tt: at most
       about 1.01, and about 1.1 with more of the idle current in the stage; a trial at an 11.8 mA
       target read 0.69 against 0.66 and was not kept. The row stays in signoff/pending.
     - rf bench, row pae_backoff_ratio at every corner
   * - 32
     - CI took 51 minutes on 8 cores; the isolation and model benches repeat the compression sweep.
     - serious
     - The trim's transient no longer ends at a stop cleared by delete all, which had also cleared
       the decks' save lists, so the RF transients no longer save every node of the macro. The
       isolation bench drives at the fixed maximum input power of 13 dBm, above every corner's
       compression drive, with one settled step per setting instead of the sweep. The model bench
       still runs the macro's sweep, which is its transistor figure, but its driver and stage runs
       run beside it at a lower priority and without the steps under 2 dBm. The sweep climbs 2 dB
       at a time under 0.55 dB of compression and stops its falls under 0.8 dB. The planted fault
       driver_load_long is caught by the short driver bench, the startup bench holds the tester
       clock low in mission mode, and the two configurations run side by side. The clean-clone CI
       run of commit d69d43a took 29 minutes (7c00d14 33, 7774dd8 40, 467f038 43, 0c18c56 48). Not
       met: the rf, isolation and model benches take more than 6 minutes of one core (longest the
       rf bench at ff_cold, 754 s), because each trims and then runs 420 to 840 settled cycles of
       the whole macro.
     - README run times from the clean-clone CI run of commit d69d43a
   * - 33
     - Minor: the cascode's and segment's peak voltages had no row; the bias feed and Rb were sized
       for the benches' steps; doc/crossings.md and doc/trim_budget.md predated the bias.
     - minor
     - doc/crossings.md and doc/trim_budget.md were rerun on the flattened bias. Own rows
       cascode_drain_source and segment_drain_gate hold the always-on segment's peaks with one, two
       and four segments at the maximum input power. The benches' steps are now shown long enough
       for the bias feed they have: the settling bench (make settling, record run at tt on commit
       7774dd8, extracted stage, code 128) holds the output within 0.05 dB 144 cycles after a jump
       from -25 to 11 dBm and 56 cycles after a 0.5 dB fall, inside the sweep's 150 and 60. A longer
       copy of that bench on commit fd1f1d1 (2000 cycles after the jump, then 800 after a 0.5 dB fall
       and 800 after the rise back) shows what sets the time: V_G itself falls from 0.88 to 0.54 V
       after the jump and recovers at the DAC current, because the coupling capacitor's charge is
       drawn through Rb from V_G, which sources only that current. The output reads 0.025 dB low 160
       cycles after the jump and 0.005 dB low after 260, a 0.5 dB rise settles within 0.03 dB in 60
       cycles, and the p-wells' 100 kohm feeds add a tail of 0.005 dB over the next 1700 cycles.
       Rb was then sized against the product. The product ramps its output over microseconds and
       settles with any Rb up to a few kohm, Rb leaves the stability factor unchanged (stability
       bench on the schematic stage at every corner with 1 kohm, the same 1.059 to 1.064 at 0.1 GHz,
       hand runs on commit fd1f1d1), and every ohm more takes loss off the bus. With Rb of 1 kohm
       in the extracted stage (its length set to 7.8 um in a copy of the netlist) and the sweep's
       steps at 320 and 125 cycles, the rf bench at tt read 6.84 dB of small-signal gain against
       6.63 dB and P1dB 15.95 against 15.86 dBm, and took 832 s against 481 s for the unchanged
       deck run beside it (its back-off steps were not lengthened, so its PAE ratio is not a figure).
       On the
       schematic stage the settling bench took 308 and 118 cycles with 1 kohm, and P1dB at ss_hot
       read 12.97 against 12.87 dBm. With the stage redrawn at 1 kohm (DRC clean, matched) the
       settling bench held long needed 528 and 236 cycles at tt and 774 and 308 at ss_hot for
       0.01 dB, against 212 and 106 at tt with 250 ohm. So the product alone would take about
       1 kohm, for about 0.2 dB of gain and 0.1 dB of P1dB at ss_hot, and the rf, isolation and
       model benches would need about three times their cycles, which would take CI from 29
       minutes to about an hour on 8 cores. Rb stays at 250 ohm and V_G at 8 pF. That is a choice
       made for the CI budget, not the product, and it stays open (p1db attempt 8). The same runs
       showed that the sweep's falls of 60 cycles read 0.05 dB high; they are now held 120 cycles,
       and P1dB at ss_hot, 13.03 dBm before, is missed by about 0.03 dB.
     - doc/crossings.md, doc/trim_budget.md; isolation bench, rows cascode_drain_source and
       segment_drain_gate at every corner; settling bench, hand runs at tt

Review of the held bias and the last attempts
---------------------------------------------

The held bias, the coil model, the stress rows and the attempt records p1db 4 to 6 and PAE ratio 3
were reviewed on a clean-clone CI run of commit 97137d0. Rows 34 and 35 are its findings 21 and 22,
and row 36 its minor findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The device-stress rows of the rf bench were taken at whatever drive its sweep reached (about
       12.9 dBm at ff_hot with 25 ohm, 7.5 dBm at ss_cold), and no maximum input power was stated;
       the gate bus's least value and the switch's gate-bulk were never taken with one or two
       segments.
     - serious
     - The datasheet states one maximum input power, 13 dBm, at or above every corner's
       four-segment 1 dB compression drive (highest 12.21 dBm at ff_hot). The isolation bench
       drives at it with four, one and two segments, one settled step each, and holds every stress
       row (driver gate-drain, switch gate-bulk, cascode drain-source, segment drain-gate) with the
       gate bus's least value and the driver gate's low point and mean printed, per setting and
       as peaks. The rf sweep's peaks stay printed as information (sweep_*). The limits stay 3.0 V.
     - isolation bench at every corner, rows driver_gate_drain, switch_gate_bulk,
       cascode_drain_source, segment_drain_gate; README results from the CI run
   * - 35
     - p1db-6's analysis did not show P1dB at ss_hot out of reach: it interpolated stress taken at
       different drives, and a pull-up near 30 ohm with a clamp on the slice gates was not tried.
     - serious
     - Attempt 7 (doc/attempts, p1db attempt 7): a 30 ohm pull-up, 16 pF of coupling and a
       threshold-tracking NMOS clamp on each slice gate. P1dB at ss_hot reads 13.03 dBm in its hand
       run and in the clean-clone CI run of commit 467f038, met by 0.03 dB; without the clamps
       12.79 dBm. The clamps hold the gate's low point at
       -0.43 V at ss_hot (-0.95 V without) and lift its mean by 0.30 V; every stress row holds at
       13 dBm (worst 2.90 V, the cascode at ff_cold). The change is kept; the gain falls by 0.85 dB
       at ss_hot and the PAE ratio, out of reach in the lock, from 0.66 to 0.51 at tt.
     - rf bench, rows p1db and function_tt at every corner; isolation bench, the stress rows;
       stability bench, mu_stability; trim bench, idle_current
   * - 36
     - Minor: no bench read where the start-up node settles; the supplies vdd and vdd_pa were
       listed as separate pins; the temperature coefficient rests on the rsil:rppd ratio that the
       corners move together; a failed return to the corner's temperature still printed figures;
       the PAE ratio's bound was checked independently.
     - minor
     - The startup bench prints start_v and start_over_degeneration_mv after settling (0.125 to
       0.174 V and 8.7 to 16.7 mV in the CI run of commit 0c18c56). doc/crossings.md adds the sf
       and fs MOS corners, the two resistors at opposite corners and vdd and vdd_pa split, once
       each at -40 and 105 C with the held code (commit beeefa3). The datasheet says the two pins
       are one supply and what split the held quiescent current tolerates within 10%. The rf,
       isolation, stability and model benches end before any figure when run_temp_c is not
       within 0.5 C of the corner's (benches/temp_return.ngs). The PAE ratio's bound needs no
       change; the row stands out of reach in the lock.
     - startup bench at every corner; doc/crossings.md; benches/temp_return.ngs in the four
       benches

Review of the settled sweep
---------------------------

The 30 ohm driver with its gate clamps, the stress rows at the maximum input power, the settled
falls and the records p1db 7 and 8 were reviewed on a clean-clone CI run of commit ea9dd4d, with
the schematic stage and match run alone at ss_hot from an ideal bus source. Rows 37 to 41 are its
findings 23 to 27 in their order, and row 42 its minor findings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - P1dB at ss_hot was set by the cascode stack: the stage alone compressed 1 dB at 10.6 dBm from
       an ideal bus source, d0 fell to 0.39 V at 12.9 dBm out, and the chain's 12.97 dBm leaned on
       the driver's expansion.
     - serious
     - p1db attempt 9 (doc/attempts): common-source devices of 300 um and cascodes of 360 um, the
       replicas scaled with them, the cascode's straps apart so that drain to d0 holds 28 fF. A
       cascode in an isolated p-well on d0 was tried and dropped, since its drain junction on d0
       took mu to 0.955 (doc/failures.md); the quiescent point was tried at 10 mA and kept at 11.
       The stage's own compression from an ideal bus source at ss_hot and tt, with the drain's and
       d0's least values at each step, is the record bench stage_compression. P1dB at ss_hot reads
       13.33 dBm in the clean-clone CI run of commit 3009185 (12.97 before); four-segment gain there
       falls from 2.75 to 2.13 dB.
     - rf bench, row p1db at every corner; isolation bench, cascode_drain_source (2.71 V at
       ff_cold at 14 dBm); stability bench, mu_stability (1.023 at ss_hot); trim bench;
       stage_compression record
   * - 38
     - The row's verdict lay inside the bench's own error: 0.035 dB of miss against 0.02 dB from
       the integration settings and 0.01 dB or more of unsettled falls.
     - serious
     - The design carries 0.47 dB of margin at ss_hot (rows 37 and 43; CI run of commit 84285b6). The
       reference run (make rf-reference) shared the integration fault of row 45 and bounded
       nothing; the bench's error is now held by the row gain_agreement and by the step limits
       that benches/drive.ngs records, and the reference has not been run again.
     - rf bench at ss_hot, row gain_agreement
   * - 39
     - The four-segment gain spreads 7.2 dB over the corners (2.75 dB at ss_hot, 9.92 at ff_cold),
       because both stages run at constant current.
     - serious
     - gain attempt 3 (doc/attempts): the driver's bias is a constant-transconductance reference of
       its own, a K = 4 loop over an rppd with its start-up and a supply injector, so that a slice's
       gm times its rppd load spans 8% over the corners (49% before; 13% after p1db attempt 10,
       1.39 to 1.57; 10% since p1db attempt 12, 1.40 to 1.53); the loads went to 98 ohm to keep P1dB at ss_hot, which the higher gain had
       cost, and to 107 ohm in p1db attempt 10. The spread was 4.74 dB (2.84 dB at
       ss_hot, 7.58 at ff_cold) against 7.05 dB before; p1db attempt 10 widened it to 5.22 dB (8.07
       at ff_cold, CI run of commit a516d2e), 5.20 dB with the corrected integration (CI run of
       commit 8737295), and p1db attempt 12 narrowed it to 4.78 dB (2.63 dB at ss_hot, 7.41 at
       ff_cold, CI run of commit 84285b6). The aim of 4 dB is missed, since more gain at ss_hot
       costs P1dB there. The stage keeps its held quiescent current.
     - rf bench, row gain_four (at least 2.5 dB) at every corner; driver_bias bench, row
       driver_gm_hold; startup bench with the planted fault driver_reference_kick_grounded
   * - 40
     - The datasheet called the input 50 ohm while it reflects 78% of the incident wave.
     - serious
     - The stability bench prints Z_in, S11, S21 and S22 at 2.45 GHz in each setting, read between
       the sweep's points by a cubic in log-frequency; the datasheet tables them at every corner
       and setting from the CI run (its generator's ports block), states what the source sees and
       drops "50 ohm in"; the README's gain definition says that the gain carries the mismatch.
     - stability bench's post (tests/test_stability.py); datasheet generator
       (tests/test_datasheet.py)
   * - 41
     - Drawing the driver will cost P1dB that the schematic does not show: its pull-up, vdd and vss
       paths carry 25 to 30 mA at full drive, at about 0.08 dB of P1dB per ohm.
     - serious
     - The driver's schematic carries estimated wiring, 0.3 ohm in vdd, 0.2 ohm from the drains to
       the coupling cap and 0.2 ohm in vss, with aluminium's temperature coefficient, which cost
       0.06 dB at ss_hot (13.19 to 13.13 dBm with the 240 um common-source devices, hand runs).
       Its loads were 8.75 um long so that the pull-up with its wiring stayed 29.8 ohm; since p1db
       attempt 10 they are 8 um, 27.4 ohm with the wiring, and P1dB at ss_hot reads 13.47 dBm with
       them in the CI run of commit 84285b6.
     - rf bench at ss_hot, row p1db
   * - 42
     - Minor: documents that no run supported (the sweep's falls, the datasheet's every-corner
       block, the curves against the rf bench, the model's block steps); no row held the driver
       slice's gate-source peak; the driver bench runs at code 128; the rf bench takes 800 to
       1,100 s of one core.
     - minor
     - The README, doc/model.md and the datasheet were rewritten from the runs they name. The
       isolation bench prints the slice's gate-source peak in every setting, held by the own row
       driver_gate_source (2.63 V worst, at ss_cold and 14 dBm, in the CI run of commit 3009185). The
       driver bench now trims at 27 C in the macro and holds the corner's code, as the product
       runs (gain attempt 3). The rf bench's time stands in the README against its 6 minute
       budget, not met.
     - isolation bench, row driver_gate_source; README run times

Crossings
---------

Faults found by runs at crossings of the specification's ranges that the locked corners leave out
(doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - ss, 2.3 V, 105 C, bcs passives: P1dB 12.84 dBm, the driver's reference raising its current 36%.
     - minor
     - p1db attempt 12: 288 um slices at the same gm, so less overdrive; three coupling squares
       (13.32 dBm).
     - crossings row p1db_ss_hot_bcs
   * - 44
     - A 14 dBm input stepped within a few cycles overstresses the driver slice's gate-drain. The
       crossings claimed unrun rf rows.
     - minor
     - The datasheet asks for a ramp to the maximum input power. doc/crossings.md states what ran.
     - datasheet, doc/crossings.md
   * - 45
     - RF transients ran gear at 15 ps (option ignored in a sourced script): gains 0.28 dB low,
       P1dB up to 0.21 dB high.
     - serious
     - Decks set trapezoidal integration; small-signal step at 5 ps; AC cross-check.
     - rf bench, row gain_agreement

Layout rules
------------

Findings on the drawn stage against the kit's layout rules that its KLayout deck does not report.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - Latch-up rule LU.b read for every portion of a diffusion: the cascodes, the sense cascode
       and the dummies reached 25.35 um from a substrate tie against 20 um; the kit's deck passed
       them, as a tie lay within 20 um of another part of each.
     - serious
     - Substrate tap row above the cascode row, strapped to the vss bus in Metal4: every portion
       within 16.48 um (`make stage-latchup` in the clean-clone CI run of commit 09d2ec2).
     - make stage-latchup in make test; planted fault substrate_taps_under_bus_only in the stage's
       configuration
