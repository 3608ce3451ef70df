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
     - The series switch sits in an isolated p-well (isolbox) whose bulk is fed through a large resistor,
       and its gate is fed through a large resistor, so both follow the RF.
     - rf bench at ss_cold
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
     - The trim runs at steps of up to 1 ns and the found code is held on code_in for the RF part;
       the two-segment run and the isolation runs are short windows. Because the co-simulated logic
       cannot restart in a second analysis, trim and RF share one transient, stopped and resumed,
       and a bench-only pacer holds the RF steps near 7 ps.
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
