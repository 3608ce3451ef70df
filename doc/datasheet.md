# jiaseg datasheet

jiaseg is a 2.45 GHz power-amplifier driver hard macro on IHP SG13G2 sg13_hv devices. A
resistively loaded common-source driver feeds a cascoded power stage of four equal segments, and an
L-match of a shunt coil and a series cap_cmim presents 50 ohm to the drain. Static pins enable one,
two or four segments, so the stage's standing current follows the output level, while every driver
slice stays on.

A replica bias sets the gate voltage of the stage. Its 8-bit code is found once in production, at
27 C and 2.5 V, by a successive-approximation search in the trim logic, which compares a sense
replica against a tester reference with a clocked StrongARM comparator. The code is then held on
code_in over the whole temperature and supply range.

## Block diagram

```
 rf_in -[Cin]- DRIVER (4 slices, rppd loads) -[Cc]-+- gate bus -+- Ss -+- seg0 -+  cascodes
                                                   |            +- Ss -+- seg1 -+  (gates at vdd_pa,
                                V_G ---[Rb]--------+            +- Ss -+- seg2 -+   RF-grounded)
                                                                +- Ss -+- seg3 -+- drain -[Cs]- rf_out
 BIAS: beta multiplier - 8-bit DAC - diode replica - V_G        sense replica - rsil -+   |
       iref_trim - rsil ------------------------------------------- COMPARATOR ------+  coil to vdd_pa
       constant-gm reference (rppd) - vdrv - driver slice gates
 LOGIC (vddd): SAR search, code mux, segment decode - level shifters - switches, DAC, driver slices
```

## Features

- 2.45 GHz, the output loaded for power into 50 ohm by a 4.7 nH coil (Q = 10) and a 15 pF series
  capacitor. The input is not matched: a 50 ohm source sees about 11 - j42 ohm at tt, and the gain
  is taken from the source's available power, so it carries the input's mismatch (Ports at 2.45
  GHz, below, at every corner and setting).
- Four-segment small-signal gain held between 2.84 and 8.07 dB over the corners by a driver biased
  for constant transconductance (CI run of commit a516d2e, gain attempt 3 and p1db attempt 10).
- Four segments of a 300 um common-source device and a 360 um cascode, each with a series switch in
  an isolated p-well and a shunt switch, selected as one, two or four by seg_sel[1:0].
- Quiescent current of the four segments trimmed to 11 mA by an 8-bit monotonic current-steering
  DAC, with the code read out on code_out[7:0] and a fault flag for a search that ends at 0 or 255.
- Trim logic on the 1.2 V logic supply, placed and routed by the kit's stock OpenROAD flow, with a
  2 MHz trim clock.
- Drawn power stage, DRC-clean, matched with its schematic, and simulated from its extraction.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | RF | from a 50 ohm source, AC-coupled inside, not matched (Ports at 2.45 GHz) |
| rf_out | output | RF | 50 ohm load, after the L-match |
| vdd_pa | supply | 2.3 to 2.7 V | power stage through the coil, cascode gates |
| vdd | supply | 2.3 to 2.7 V | driver, bias, comparator, level shifters |
| vddd | supply | 1.08 to 1.32 V | trim logic, low side of the level shifters |
| vss | ground | | common ground |
| iref_trim | input | current | tester reference in trim mode, 11 mA / 16 |
| clk, rst_n | input | vddd | trim clock (2 MHz), asynchronous reset |
| trim_en | input | vddd | trim mode |
| seg_sel[1:0] | input | vddd | 00: one segment, 01: two, 1x: four |
| code_in[7:0] | input | vddd | held bias code in mission mode |
| code_out[7:0], trim_done | output | vddd | search result and its valid flag |
| trim_fault | output | vddd | the search ended at code 0 or 255 |

## Operating conditions

The macro is specified from 2.3 to 2.7 V on vdd and vdd_pa, from 1.08 to 1.32 V on vddd and from
-40 to 105 C. Every figure of the specification is judged at the five corners below, where slow
process sits at low supply and fast process at high supply, with the passives and HBTs following.

| Corner | Process | vdd, vdd_pa (V) | vddd (V) | Temperature (C) | Resistors, capacitors, HBTs |
|---|---|---|---|---|---|
| tt | tt | 2.5 | 1.2 | 27 | typical |
| ss_hot | ss | 2.3 | 1.08 | 105 | wcs |
| ss_cold | ss | 2.3 | 1.08 | -40 | wcs |
| ff_hot | ff | 2.7 | 1.32 | 105 | bcs |
| ff_cold | ff | 2.7 | 1.32 | -40 | bcs |

The trim always runs at 27 C and 2.5 V in the corner's process and mismatch sample. Every bench
then holds that code and returns to the corner, as the product is trimmed once and then used.

### Supplies

vdd and vdd_pa are one 2.3 to 2.7 V supply, brought in on two pins so that the stage's RF current
stays out of the bias's supply wiring. The held quiescent current assumes that they move together, because
the bias's supply term cancels the stage's. Split at tt with the 27 C code held, the error reached
+8.8% with vdd at 2.3 V and vdd_pa at 2.7 V and -5.2% the other way, both at -40 C, and 10% is
crossed at about 0.47 V (vdd_pa above vdd) and 0.70 V (below), estimated from 50 mV steps
(doc/crossings.md). With the resistors at opposite corners the current moves by up to 4% more
in the same direction, which was not run together with a split. We therefore allow at most
0.2 V between vdd and vdd_pa.

### Maximum input power

The maximum input power is 14 dBm of available power from the 50 ohm source. It lies at or above the
four-segment 1 dB compression drive of every corner, whose highest is 12.48 dBm at ff_hot (the rf
bench's p1db_input_dbm in the CI run named under Results). Every device-stress row is held at this
drive with four, one and two segments, in settled steps, against the model card's 3.0 V (the
isolation bench).

The stress rows are settled peaks. An input that steps to 14 dBm within a few cycles fails the
card's 3.0 V on the driver slice's gate-drain at the fast corners, because the peak comes before
the gate clamps have lifted the slice gate's mean. The input must therefore reach the maximum over
a ramp. The ramp that keeps every device under 3.0 V was not measured. The isolation bench steps
its drive within a cycle but reads each peak over the last 50 cycles of a step, so its rows do not
hold the peak that follows the step.

## Results

The table is the sign-off table of the CI run of commit a516d2e (`bash .ci/run` on a clean clone).
That run's RF transients ran with gear integration at steps of up to 15 ps, which read every
small-signal gain about 0.28 dB low and P1dB up to 0.2 dB high; the README gives the run of commit
8737295, the same circuit with the integration corrected (P1dB 13.33 dBm at ss_hot, gain 3.13 to
8.33 dB), and this datasheet follows it once its curves have been drawn again. It holds the worst figure over the five corners, with
ten mismatch samples where a row asks for them. Every bench that holds the power stage simulated
its extraction, and the other analog blocks their schematics with junction areas and estimated wire
loads; signoff's own marking stays "schematic" while any cell is simulated from its schematic. The
model row compares the Verilog-A model with the transistors, and the logic rows are RTL and
routed-netlist simulations in Icarus Verilog. The rows de_p1db and pae_backoff_ratio are open in
the pending list of the specification, both out of reach in the lock with their records.

| Row | Limit | Worst figure | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 13 | 16.38 | dBm | tt | extracted stage | met |
| p1db | at least 13 | 13.42 | dBm | ss_hot | extracted stage | met by 0.42 dB (16.14 at ss_cold, 16.18 at ff_hot, 18.24 at ff_cold) |
| de_p1db | at least 28 | 13.75 | % | ss_hot | extracted stage | missed, out of reach in the lock (best 21.80 at ff_cold, 19.00 at tt) |
| pae_backoff_ratio | at least 1.4 | -0.17 | | ss_hot | extracted stage | missed, out of reach in the lock (0.55 at tt, best 0.71 at ff_cold) |
| off_gate_margin | at least 100 | 371.1 | mV | ff_hot | extracted stage | met |
| iq_trimmed | at most 10 | 5.48 | % | ff_cold sample 3 | extracted stage | met |
| idle_current | at most 20 | 18.45 | mA | tt | extracted stage | met |
| startup | at most 20 | 9.52 | us | ss_cold | extracted stage | met |
| mu_stability | at least 1 | 1.023 | | ss_hot, 10 GHz, one segment | extracted stage | met |
| model_p1db | at most 0.7 | 0.36 | dB | ss_hot | model against extracted stage | met |
| logic_bench, logic_reset | at most 0 | 0 | | tt | RTL | met |
| flow_violations | at most 0 | 0 | | flow | routed netlist | met |
| flow_setup_slack | at least 0 | 148.97 | ns | slow corner | routed netlist | met |
| flow_hold_slack | at least 0 | 0.076 | ns | fast corner | routed netlist | met |
| driver_gate_drain (own row) | at most 3.0 | 2.61 | V | ss_cold | extracted stage | met |
| driver_gate_source (own row) | at most 3.0 | 2.75 | V | ss_cold | extracted stage | met |
| switch_gate_bulk (own row) | at most 3.0 | 2.57 | V | ff_cold | extracted stage | met |
| cascode_drain_source (own row) | at most 3.0 | 2.71 | V | ff_cold | extracted stage | met |
| segment_drain_gate (own row) | at most 3.0 | 2.11 | V | ff_cold | extracted stage | met |
| driver_bus_swing (own row) | at least 0.65 | 0.683 | V | ss_cold | extracted stage, held code | met (0.706 at ss_hot, 0.752 at tt) |
| driver_gm_hold (own row) | 1.32 to 1.61 | 1.393 to 1.574 | | ss_hot, ff_cold | schematic (bias and driver) | met |
| gain_four (own row) | at least 2.5 | 2.84 | dB | ss_hot | extracted stage | met |
| iq_held (own row) | at most 10 | 2.08 | % | ss_cold | extracted stage | met |
| dac_monotonic (own row) | at most 0 | 0 | | every corner, 2.3 V, -40 and 105 C | schematic (bias alone) | met |
| flow_gate_level (own row) | at most 0 | 0 | | tt | routed netlist | met |

The stress rows are held at the maximum input power of 14 dBm with four, one and two segments. The
four-segment small-signal gain in the same run was 5.85 dB at tt, 2.84 dB at ss_hot, 6.21 dB at
ss_cold, 4.71 dB at ff_hot and 8.07 dB at ff_cold, a spread of 5.22 dB (4.74 dB before p1db
attempt 10, 7.05 dB with the constant-current driver before gain attempt 3), against an aim of 4
dB that is not met.

### Every corner

The table below is written by the generator from the values table of the same CI run
(build/signoff/jiaseg/spec/values.csv of that clone).

<!-- values begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From the values table of run ci_03d7e38.

| Row | Where | Figure | Unit | Netlist |
|---|---|---|---|---|
| function_tt | tt | 16.4671 | dBm | schematic |
| p1db | tt | 16.4671 | dBm | schematic |
| p1db | ss_hot | 13.4257 | dBm | schematic |
| p1db | ss_cold | 16.2314 | dBm | schematic |
| p1db | ff_hot | 16.2212 | dBm | schematic |
| p1db | ff_cold | 18.3226 | dBm | schematic |
| de_p1db | tt | 18.7886 | % | schematic |
| de_p1db | ss_hot | 13.5714 | % | schematic |
| de_p1db | ss_cold | 21.018 | % | schematic |
| de_p1db | ff_hot | 15.4347 | % | schematic |
| de_p1db | ff_cold | 21.3198 | % | schematic |
| pae_backoff_ratio | tt | 0.4777 |  | schematic |
| pae_backoff_ratio | ss_hot | -0.4784 |  | schematic |
| pae_backoff_ratio | ss_cold | 0.583 |  | schematic |
| pae_backoff_ratio | ff_hot | 0.1988 |  | schematic |
| pae_backoff_ratio | ff_cold | 0.669 |  | schematic |
| off_gate_margin | tt | 520.27 | mV | schematic |
| off_gate_margin | ss_hot | 527.097 | mV | schematic |
| off_gate_margin | ss_cold | 648.437 | mV | schematic |
| off_gate_margin | ff_hot | 370.243 | mV | schematic |
| off_gate_margin | ff_cold | 476.653 | mV | schematic |
| iq_trimmed | tt sample 1 | 0.655364 | % | schematic |
| iq_trimmed | tt sample 2 | 0.259636 | % | schematic |
| iq_trimmed | tt sample 3 | 1.73164 | % | schematic |
| iq_trimmed | tt sample 4 | 2.36436 | % | schematic |
| iq_trimmed | tt sample 5 | 3.40573 | % | schematic |
| iq_trimmed | tt sample 6 | 0.955545 | % | schematic |
| iq_trimmed | tt sample 7 | 0.965545 | % | schematic |
| iq_trimmed | tt sample 8 | 2.06255 | % | schematic |
| iq_trimmed | tt sample 9 | 1.72473 | % | schematic |
| iq_trimmed | tt sample 10 | 0.350091 | % | schematic |
| iq_trimmed | ss_hot sample 1 | 0.959818 | % | schematic |
| iq_trimmed | ss_hot sample 2 | 0.264909 | % | schematic |
| iq_trimmed | ss_hot sample 3 | 1.02918 | % | schematic |
| iq_trimmed | ss_hot sample 4 | 1.89773 | % | schematic |
| iq_trimmed | ss_hot sample 5 | 1.93818 | % | schematic |
| iq_trimmed | ss_hot sample 6 | 0.482636 | % | schematic |
| iq_trimmed | ss_hot sample 7 | 0.876273 | % | schematic |
| iq_trimmed | ss_hot sample 8 | 1.44364 | % | schematic |
| iq_trimmed | ss_hot sample 9 | 1.30145 | % | schematic |
| iq_trimmed | ss_hot sample 10 | 0.0196364 | % | schematic |
| iq_trimmed | ss_cold sample 1 | 0.972545 | % | schematic |
| iq_trimmed | ss_cold sample 2 | 0.530545 | % | schematic |
| iq_trimmed | ss_cold sample 3 | 1.42436 | % | schematic |
| iq_trimmed | ss_cold sample 4 | 2.43182 | % | schematic |
| iq_trimmed | ss_cold sample 5 | 2.74709 | % | schematic |
| iq_trimmed | ss_cold sample 6 | 0.701455 | % | schematic |
| iq_trimmed | ss_cold sample 7 | 0.857182 | % | schematic |
| iq_trimmed | ss_cold sample 8 | 2.14827 | % | schematic |
| iq_trimmed | ss_cold sample 9 | 1.72027 | % | schematic |
| iq_trimmed | ss_cold sample 10 | 0.263182 | % | schematic |
| iq_trimmed | ff_hot sample 1 | 0.456636 | % | schematic |
| iq_trimmed | ff_hot sample 2 | 0.294545 | % | schematic |
| iq_trimmed | ff_hot sample 3 | 1.64527 | % | schematic |
| iq_trimmed | ff_hot sample 4 | 2.11209 | % | schematic |
| iq_trimmed | ff_hot sample 5 | 3.67373 | % | schematic |
| iq_trimmed | ff_hot sample 6 | 1.09609 | % | schematic |
| iq_trimmed | ff_hot sample 7 | 1.12391 | % | schematic |
| iq_trimmed | ff_hot sample 8 | 2.19436 | % | schematic |
| iq_trimmed | ff_hot sample 9 | 1.81655 | % | schematic |
| iq_trimmed | ff_hot sample 10 | 0.534455 | % | schematic |
| iq_trimmed | ff_cold sample 1 | 0.124364 | % | schematic |
| iq_trimmed | ff_cold sample 2 | 0.603182 | % | schematic |
| iq_trimmed | ff_cold sample 3 | 2.51955 | % | schematic |
| iq_trimmed | ff_cold sample 4 | 3.47245 | % | schematic |
| iq_trimmed | ff_cold sample 5 | 4.83645 | % | schematic |
| iq_trimmed | ff_cold sample 6 | 1.41991 | % | schematic |
| iq_trimmed | ff_cold sample 7 | 1.16755 | % | schematic |
| iq_trimmed | ff_cold sample 8 | 3.08091 | % | schematic |
| iq_trimmed | ff_cold sample 9 | 1.87355 | % | schematic |
| iq_trimmed | ff_cold sample 10 | 1.58282 | % | schematic |
| iq_untrimmed | tt sample 1 | 1.89191 | % | schematic |
| iq_untrimmed | tt sample 2 | 7.99445 | % | schematic |
| iq_untrimmed | tt sample 3 | 3.39818 | % | schematic |
| iq_untrimmed | tt sample 4 | 4.83927 | % | schematic |
| iq_untrimmed | tt sample 5 | 1.09564 | % | schematic |
| iq_untrimmed | tt sample 6 | 2.73855 | % | schematic |
| iq_untrimmed | tt sample 7 | 4.02782 | % | schematic |
| iq_untrimmed | tt sample 8 | 2.897 | % | schematic |
| iq_untrimmed | tt sample 9 | 5.73473 | % | schematic |
| iq_untrimmed | tt sample 10 | 7.543 | % | schematic |
| iq_untrimmed | ss_hot sample 1 | 17.0274 | % | schematic |
| iq_untrimmed | ss_hot sample 2 | 10.4626 | % | schematic |
| iq_untrimmed | ss_hot sample 3 | 13.2151 | % | schematic |
| iq_untrimmed | ss_hot sample 4 | 12.6772 | % | schematic |
| iq_untrimmed | ss_hot sample 5 | 15.0387 | % | schematic |
| iq_untrimmed | ss_hot sample 6 | 14.0797 | % | schematic |
| iq_untrimmed | ss_hot sample 7 | 18.485 | % | schematic |
| iq_untrimmed | ss_hot sample 8 | 17.358 | % | schematic |
| iq_untrimmed | ss_hot sample 9 | 12.2239 | % | schematic |
| iq_untrimmed | ss_hot sample 10 | 10.5287 | % | schematic |
| iq_untrimmed | ss_cold sample 1 | 17.9048 | % | schematic |
| iq_untrimmed | ss_cold sample 2 | 8.89909 | % | schematic |
| iq_untrimmed | ss_cold sample 3 | 12.8326 | % | schematic |
| iq_untrimmed | ss_cold sample 4 | 12.0736 | % | schematic |
| iq_untrimmed | ss_cold sample 5 | 15.073 | % | schematic |
| iq_untrimmed | ss_cold sample 6 | 13.8995 | % | schematic |
| iq_untrimmed | ss_cold sample 7 | 20.206 | % | schematic |
| iq_untrimmed | ss_cold sample 8 | 18.5494 | % | schematic |
| iq_untrimmed | ss_cold sample 9 | 11.4804 | % | schematic |
| iq_untrimmed | ss_cold sample 10 | 9.30378 | % | schematic |
| iq_untrimmed | ff_hot sample 1 | 25.2619 | % | schematic |
| iq_untrimmed | ff_hot sample 2 | 36.1245 | % | schematic |
| iq_untrimmed | ff_hot sample 3 | 30.895 | % | schematic |
| iq_untrimmed | ff_hot sample 4 | 33.0144 | % | schematic |
| iq_untrimmed | ff_hot sample 5 | 28.336 | % | schematic |
| iq_untrimmed | ff_hot sample 6 | 30.6365 | % | schematic |
| iq_untrimmed | ff_hot sample 7 | 23.3518 | % | schematic |
| iq_untrimmed | ff_hot sample 8 | 23.9358 | % | schematic |
| iq_untrimmed | ff_hot sample 9 | 34.2317 | % | schematic |
| iq_untrimmed | ff_hot sample 10 | 35.6893 | % | schematic |
| iq_untrimmed | ff_cold sample 1 | 22.429 | % | schematic |
| iq_untrimmed | ff_cold sample 2 | 37.155 | % | schematic |
| iq_untrimmed | ff_cold sample 3 | 29.8502 | % | schematic |
| iq_untrimmed | ff_cold sample 4 | 32.6758 | % | schematic |
| iq_untrimmed | ff_cold sample 5 | 26.8196 | % | schematic |
| iq_untrimmed | ff_cold sample 6 | 29.5827 | % | schematic |
| iq_untrimmed | ff_cold sample 7 | 19.3407 | % | schematic |
| iq_untrimmed | ff_cold sample 8 | 20.4117 | % | schematic |
| iq_untrimmed | ff_cold sample 9 | 34.2587 | % | schematic |
| iq_untrimmed | ff_cold sample 10 | 36.1217 | % | schematic |
| idle_current | tt | 19.3114 | mA | schematic |
| startup | tt | 9.479 | us | schematic |
| startup | ss_hot | 9.516 | us | schematic |
| startup | ss_cold | 9.515 | us | schematic |
| startup | ff_hot | 9.41 | us | schematic |
| startup | ff_cold | 9.434 | us | schematic |
| mu_stability | tt | 1.0246 |  | schematic |
| mu_stability | ss_hot | 1.0231 |  | schematic |
| mu_stability | ss_cold | 1.0241 |  | schematic |
| mu_stability | ff_hot | 1.0254 |  | schematic |
| mu_stability | ff_cold | 1.0267 |  | schematic |
| model_p1db | tt | 0.2165 | dB | schematic |
| model_p1db | ss_hot | 0.2288 | dB | schematic |
| model_p1db | ss_cold | 0.2633 | dB | schematic |
| model_p1db | ff_hot | 0.1741 | dB | schematic |
| model_p1db | ff_cold | 0.1204 | dB | schematic |
| logic_bench | tt | 0.0 |  | configured |
| logic_reset | tt | 0.0 |  | configured |
| flow_violations | tt | 0.0 |  | configured |
| flow_setup_slack | tt | 148.9706 | ns | configured |
| flow_hold_slack | tt | 0.0762 | ns | configured |
| hd2_p1db | tt | -26.7335 | dBc | schematic |
| hd2_p1db | ss_hot | -18.7566 | dBc | schematic |
| hd2_p1db | ss_cold | -26.5976 | dBc | schematic |
| hd2_p1db | ff_hot | -24.9339 | dBc | schematic |
| hd2_p1db | ff_cold | -27.751 | dBc | schematic |
| pae_p1db_tt | tt | 12.3863 | % | schematic |
| driver_gate_drain | tt | 2.37552 | V | schematic |
| driver_gate_drain | ss_hot | 2.34802 | V | schematic |
| driver_gate_drain | ss_cold | 2.49303 | V | schematic |
| driver_gate_drain | ff_hot | 2.67618 | V | schematic |
| driver_gate_drain | ff_cold | 2.54559 | V | schematic |
| driver_gate_source | tt | 2.52599 | V | schematic |
| driver_gate_source | ss_hot | 2.61605 | V | schematic |
| driver_gate_source | ss_cold | 2.64356 | V | schematic |
| driver_gate_source | ff_hot | 2.41268 | V | schematic |
| driver_gate_source | ff_cold | 2.41996 | V | schematic |
| switch_gate_bulk | tt | 2.22912 | V | schematic |
| switch_gate_bulk | ss_hot | 1.86124 | V | schematic |
| switch_gate_bulk | ss_cold | 1.88972 | V | schematic |
| switch_gate_bulk | ff_hot | 2.50309 | V | schematic |
| switch_gate_bulk | ff_cold | 2.55479 | V | schematic |
| cascode_drain_source | tt | 2.46076 | V | schematic |
| cascode_drain_source | ss_hot | 2.04813 | V | schematic |
| cascode_drain_source | ss_cold | 2.47564 | V | schematic |
| cascode_drain_source | ff_hot | 2.35298 | V | schematic |
| cascode_drain_source | ff_cold | 2.7759 | V | schematic |
| segment_drain_gate | tt | 1.68149 | V | schematic |
| segment_drain_gate | ss_hot | 1.26107 | V | schematic |
| segment_drain_gate | ss_cold | 1.21364 | V | schematic |
| segment_drain_gate | ff_hot | 2.14301 | V | schematic |
| segment_drain_gate | ff_cold | 2.15768 | V | schematic |
| driver_bus_swing | tt | 0.7886 | V | schematic |
| driver_bus_swing | ss_hot | 0.7343 | V | schematic |
| driver_bus_swing | ss_cold | 0.7249 | V | schematic |
| driver_bus_swing | ff_hot | 0.8445 | V | schematic |
| driver_bus_swing | ff_cold | 0.8509 | V | schematic |
| driver_gm_hold | tt | 1.4672 |  | schematic |
| driver_gm_hold | ss_hot | 1.39342 |  | schematic |
| driver_gm_hold | ss_cold | 1.37725 |  | schematic |
| driver_gm_hold | ff_hot | 1.4827 |  | schematic |
| driver_gm_hold | ff_cold | 1.48801 |  | schematic |
| gain_four | tt | 5.6764 | dB | schematic |
| gain_four | ss_hot | 2.84 | dB | schematic |
| gain_four | ss_cold | 6.0144 | dB | schematic |
| gain_four | ff_hot | 4.53 | dB | schematic |
| gain_four | ff_cold | 7.5824 | dB | schematic |
| iq_held | tt | 0.0838182 | % | schematic |
| iq_held | ss_hot | 1.80836 | % | schematic |
| iq_held | ss_cold | 2.10773 | % | schematic |
| iq_held | ff_hot | 2.08355 | % | schematic |
| iq_held | ff_cold | 1.95573 | % | schematic |
| dac_monotonic | tt temp=-40 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | tt temp=105 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ss_hot temp=-40 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ss_hot temp=105 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ss_cold temp=-40 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ss_cold temp=105 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ff_hot temp=-40 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ff_hot temp=105 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ff_cold temp=-40 vdd=2.3 | 0.0 |  | schematic |
| dac_monotonic | ff_cold temp=105 vdd=2.3 | 0.0 |  | schematic |
| flow_gate_level | tt | 0.0 |  | configured |
<!-- values end -->

### Ports at 2.45 GHz

The input is not matched. Without a coil at rf_in the four driver gates, about 2 pF with their
coupling caps and clamps, cannot be matched to 50 ohm, and a shunt resistor would trade the
mismatch for the same loss. A 50 ohm source therefore sees the input impedance below; at tt |S11|
of about -2.3 dB returns 77% of the incident wave's amplitude, 59% of its power. The coil and the
series cap present the drain with a load for output power, not a conjugate match of its
small-signal output, so S22 is far from matched as well. The table is written by the generator from the stability
bench's post in the CI run named above: S-parameters in 50 ohm at 2.45 GHz, read between the
sweep's points by a cubic in log-frequency, with the code of the trim at 27 C held and the coil's
own model. Z_in is the impedance at rf_in with rf_out on 50 ohm. S21 is the gain from a 50 ohm
source's available power into the 50 ohm load, which carries the input's mismatch. It is the same
quantity as the rf bench's small-signal gain, taken there at -25 dBm in a transient, but reads
0.28 to 0.30 dB above it at every corner; the cause was not found (engineering notes on failures).

<!-- ports begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From the stability bench's post in run ci_03d7e38, with the code of the trim at 27 C held.

| Corner | Segments | Z_in (ohm) | S11 (dB) | S21 (dB) | S22 (dB) |
|---|---|---|---|---|---|
| tt | 4 | 11.0 - j46.6 | -2.03 | 5.95 | -2.64 |
| tt | 2 | 10.9 - j45.8 | -2.05 | 2.30 | -2.08 |
| tt | 1 | 10.7 - j45.2 | -2.03 | -2.42 | -1.85 |
| ss_hot | 4 | 10.8 - j46.6 | -1.98 | 3.13 | -2.43 |
| ss_hot | 2 | 10.8 - j45.8 | -2.02 | -0.63 | -1.99 |
| ss_hot | 1 | 10.7 - j45.2 | -2.03 | -5.36 | -1.80 |
| ss_cold | 4 | 10.8 - j46.7 | -2.00 | 6.29 | -2.64 |
| ss_cold | 2 | 10.9 - j45.8 | -2.04 | 2.74 | -2.06 |
| ss_cold | 1 | 10.7 - j45.2 | -2.04 | -1.91 | -1.82 |
| ff_hot | 4 | 11.0 - j46.8 | -2.02 | 4.80 | -2.66 |
| ff_hot | 2 | 10.8 - j46.0 | -2.02 | 1.05 | -2.12 |
| ff_hot | 1 | 10.6 - j45.5 | -2.00 | -3.74 | -1.89 |
| ff_cold | 4 | 11.0 - j46.8 | -2.02 | 7.85 | -2.90 |
| ff_cold | 2 | 10.8 - j45.9 | -2.03 | 4.26 | -2.18 |
| ff_cold | 1 | 10.6 - j45.4 | -2.00 | -0.49 | -1.91 |
<!-- ports end -->

## Typical curves

The curves were run at tt on the extracted stage, after a trim at 27 C and 2.5 V (the curves
bench). Each setting is swept downwards in settled steps of drive, from about 2 dB past its 1 dB
compression to about 15 dB below it. The first step rises and takes 150 cycles. Six falls of 0.7 dB
through compression take 60 cycles each and five falls of 2.5 dB below it take 100. These are the
lengths after which falls of those sizes read within 0.05 dB of settled in the other benches. The
drive is kept at or under 14 dBm, the maximum input power. Each step is reduced over its last 10
cycles, and its input is the available power measured from the source waveform. Output power is the fundamental at the 50
ohm load, and drain efficiency and PAE divide by the power of every supply (vdd, vdd_pa and vddd).

The curves and the table below are those of the circuit before gain attempt 3 (commit a7b1abc,
the constant-current driver with 117 ohm loads). Their record run on the circuit of commit 03d7e38
had not ended when this datasheet was written, so they were not redrawn; the gain and P1dB of the
present circuit at every corner stand under Results and Every corner.

![Gain and PAE against output power](jiaseg_curves.png)

The plot is drawn by jiaseg/datasheet.py (`make datasheet`) from the curves run named in the table
below.

<!-- curves begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From run curves at tt.

| Segments | Small-signal gain (dB) | P1dB (dBm) | Drain efficiency at P1dB (%) | PAE at P1dB (%) |
|---|---|---|---|---|
| 4 | 5.97 | 16.30 | 19.79 | 13.47 |
| 2 | 2.52 | 13.68 | 12.55 | 3.70 |
| 1 | -2.06 | 9.89 | 6.10 | -6.24 |
<!-- curves end -->

The small-signal gain of each setting is taken at -25 dBm of available input power. P1dB and the
efficiencies there are interpolated between the settled steps of the sweep. The four-segment P1dB
of the curves run, 16.30 dBm, differs from that of the rf run at tt in the CI run of commit 3009185,
16.24 dBm, whose sweep falls in 0.5 dB steps of 120 cycles, by 0.06 dB. With one segment the gain
is below 0 dB, so its PAE is negative.

### Quiescent current over temperature

The code was trimmed at 27 C and 2.5 V, then held while the temperature was stepped from -40 to
105 C (the iq_temp bench). Each point is the operating point of the four segments in mission mode
with no signal, at the supplies of tt, and the current is that of the vdd_pa branch.

![Four-segment quiescent current against temperature](jiaseg_iq_temp.png)

The plot is drawn by jiaseg/datasheet.py (`make datasheet`) from the iq_temp run named in the
table below.

<!-- iq_temp begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From run iq_temp at tt, with code 120 held.

| Temperature (C) | Quiescent current (mA) |
|---|---|
| -40.0 | 11.21 |
| -25.0 | 11.11 |
| -10.0 | 11.05 |
| 5.0 | 11.02 |
| 20.0 | 11.01 |
| 35.0 | 11.02 |
| 50.0 | 11.04 |
| 65.0 | 11.08 |
| 80.0 | 11.12 |
| 95.0 | 11.17 |
| 105.0 | 11.21 |
<!-- iq_temp end -->

## Layout

![Layout of the power stage](jiaseg_power_stage_layout.png)

The picture shows the drawn power stage (`make layout-png`). Of the analog blocks only the power
stage is drawn. The coil is a lumped element and sits outside the drawn core.

## How the figures were made

The record benches run longer than CI allows and are run by hand, one core each, at tt. Their run
folders sit under RECORD, which was build/record of a work tree: curves at commit a7b1abc and
iq_temp on the work tree of p1db attempt 9 before its commit 7245757, the circuit before gain
attempt 3; the bias of the stage and its quiescent current are the same in both. The values and
ports tables are those of the clean-clone CI run of commit 03d7e38, its values table and stability
posts copied to RECORD/ci_03d7e38/spec, written by the generator's values and ports blocks alone
while the curves record run was still going.

```
make install build layout extract
make curves RECORD=build/record
make iq-temp RECORD=build/record
make datasheet RECORD=build/record VALUES=CI_CLONE/build/signoff/jiaseg/spec/values.csv
                               # ports from the same run's spec/stability/CORNER/post.log
```

make curves and make iq-temp each call `signoff sim signoff/jiaseg.toml BENCH --corner tt --out
RECORD/BENCH -j 1` (make rf-record does the same for the rf bench, and exits non-zero because rows
of the specification miss at tt). make datasheet reads RECORD/curves, RECORD/iq_temp and the
values table that VALUES names (by default that of RECORD/rf) with the stability posts of the same
run, redraws both plots and rewrites the four generated tables (values, ports, curves, iq_temp).
It stops with an error, and writes nothing, when a table is missing or cannot be read.

The record runs took 2455 s (curves, beside seven other simulations) and 91 s (iq_temp), each on one
core.
