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
  capacitor. The input is not matched: a 50 ohm source sees about 11 - j34 ohm at tt, and the gain
  is taken from the source's available power, so it carries the input's mismatch (Ports at 2.45
  GHz, below, at every corner and setting).
- Four-segment small-signal gain held between 2.63 and 7.41 dB over the corners by a driver biased
  for constant transconductance (CI run of commit 09d2ec2, gain attempt 3 and p1db attempts 10 and
  12).
- Four segments of a 300 um common-source device and a 360 um cascode, each with a series switch in
  an isolated p-well and a shunt switch, selected as one, two or four by seg_sel[1:0].
- Quiescent current of the four segments trimmed to 11 mA by an 8-bit monotonic current-steering
  DAC, with the code read out on code_out[7:0] and a fault flag for a search that ends at 0 or 255.
- Trim logic on the 1.2 V logic supply, placed and routed by the kit's stock OpenROAD flow, with a
  2 MHz trim clock.
- Drawn power stage, clean under the kit's DRC deck and under its latch-up rules LU.a and LU.b read
  for every portion of a diffusion (`make stage-latchup`), matched with its schematic, and simulated
  from its extraction.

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
four-segment 1 dB compression drive of every corner, whose highest is 12.75 dBm at ff_hot (the rf
bench's p1db_input_dbm in the CI run named under Results). Every device-stress row is held at this
drive with four, one and two segments, in settled steps, against the model card's 3.0 V (the
isolation bench).

The stress rows are settled peaks. An input that steps to 14 dBm within a few cycles failed the
card's 3.0 V on the driver slice's gate-drain at the fast corners, because the peak comes before
the gate clamps have lifted the slice gate's mean (hand runs on the driver of p1db attempt 10; the
wider slices of attempt 12 were not run with such a step). The input must therefore reach the maximum over
a ramp. The ramp that keeps every device under 3.0 V was not measured. The isolation bench steps
its drive within a cycle but reads each peak over the last 50 cycles of a step, so its rows do not
hold the peak that follows the step.

## Results

The table is the sign-off table of the CI run of commit 09d2ec2 (`bash .ci/run` on a clean clone),
as the project README gives it under Results. It holds the worst figure over the five corners, with
ten mismatch samples where a row asks for them. Every bench that holds the power stage simulated
its extraction, and the other analog blocks their schematics with junction areas and estimated wire
loads; signoff's own marking stays "schematic" while any cell is simulated from its schematic. The
model row compares the Verilog-A model with the transistors, and the logic rows are RTL and
routed-netlist simulations in Icarus Verilog. The rows de_p1db and pae_backoff_ratio are open in
the pending list of the specification, both out of reach in the lock with their records.

| Row | Limit | Worst figure | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 13 | 16.37 | dBm | tt | extracted stage | met |
| p1db | at least 13 | 13.47 | dBm | ss_hot | extracted stage | met by 0.47 dB (16.09 at ss_cold, 16.22 at ff_hot, 18.19 at ff_cold) |
| de_p1db | at least 28 | 13.62 | % | ss_hot | extracted stage | missed, out of reach in the lock (best 21.12 at ff_cold, 18.66 at tt) |
| pae_backoff_ratio | at least 1.4 | -0.10 | | ss_hot | extracted stage | missed, out of reach in the lock (0.57 at tt, best 0.72 at ff_cold) |
| off_gate_margin | at least 100 | 372.4 | mV | ff_hot | extracted stage | met |
| iq_trimmed | at most 10 | 5.26 | % | ff_cold sample 7 | extracted stage | met |
| idle_current | at most 20 | 17.78 | mA | tt | extracted stage | met |
| startup | at most 20 | 9.49 | us | ss_cold | extracted stage | met |
| mu_stability | at least 1 | 1.023 | | ss_hot, 10 GHz, one segment | extracted stage | met |
| model_p1db | at most 0.7 | 0.40 | dB | ss_hot | model against extracted stage | met |
| logic_bench, logic_reset | at most 0 | 0 | | tt | RTL | met |
| flow_violations | at most 0 | 0 | | flow | routed netlist | met |
| flow_setup_slack | at least 0 | 148.97 | ns | slow corner | routed netlist | met |
| flow_hold_slack | at least 0 | 0.076 | ns | fast corner | routed netlist | met |
| hd2_p1db (stretch row, gates nothing) | at most -30 | -17.66 | dBc | ss_hot | extracted stage | missed at four corners (-24.43 at tt, -23.97 at ss_cold, -23.10 at ff_hot), met at ff_cold (-32.34); no design attempt recorded |
| pae_p1db_tt (stretch row, gates nothing) | at least 35 | 12.02 | % | tt | extracted stage | missed: PAE at P1dB cannot exceed the drain efficiency there, 18.66% at tt (row de_p1db) |
| driver_gate_drain (own row) | at most 3.0 | 2.56 | V | ff_hot | extracted stage | met |
| driver_gate_source (own row) | at most 3.0 | 2.53 | V | ss_cold | extracted stage | met |
| switch_gate_bulk (own row) | at most 3.0 | 2.58 | V | ff_cold | extracted stage | met |
| cascode_drain_source (own row) | at most 3.0 | 2.70 | V | ff_cold | extracted stage | met |
| segment_drain_gate (own row) | at most 3.0 | 2.11 | V | ff_hot | extracted stage | met |
| driver_bus_swing (own row) | at least 0.65 | 0.683 | V | ss_cold | extracted stage, held code | met (0.707 at ss_hot, 0.753 at tt) |
| driver_gm_hold (own row) | 1.32 to 1.61 | 1.396 to 1.532 | | ss_cold, ff_hot | schematic (bias and driver) | met |
| gain_four (own row) | at least 2.5 | 2.63 | dB | ss_hot | extracted stage | met |
| gain_agreement (own row) | at most 0.05 | 0.009 | dB | ss_cold | extracted stage | met |
| iq_held (own row) | at most 10 | 2.07 | % | ff_hot | extracted stage | met |
| dac_monotonic (own row) | at most 0 | 0 | | every corner, 2.3 V, -40 and 105 C | schematic (bias alone) | met |
| flow_gate_level (own row) | at most 0 | 0 | | tt | routed netlist | met |

The stress rows are held at the maximum input power of 14 dBm with four, one and two segments. The
four-segment small-signal gain in the same run was 5.49 dB at tt, 2.63 dB at ss_hot, 5.68 dB at
ss_cold, 4.47 dB at ff_hot and 7.41 dB at ff_cold, a spread of 4.78 dB (5.20 dB before p1db attempt
12, 7.05 dB with the constant-current driver before gain attempt 3), against an aim of 4 dB that is
not met. Each lies within 0.01 dB of the AC gain of the same deck at the same operating point.

### Every corner

The table below is written by the generator from the values table of the same CI run
(build/signoff/jiaseg/spec/values.csv of that clone).

<!-- values begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From the values table of run ci_09d2ec2.

| Row | Where | Figure | Unit | Netlist |
|---|---|---|---|---|
| function_tt | tt | 16.3718 | dBm | schematic |
| p1db | tt | 16.3718 | dBm | schematic |
| p1db | ss_hot | 13.4698 | dBm | schematic |
| p1db | ss_cold | 16.0855 | dBm | schematic |
| p1db | ff_hot | 16.2194 | dBm | schematic |
| p1db | ff_cold | 18.1947 | dBm | schematic |
| de_p1db | tt | 18.6558 | % | schematic |
| de_p1db | ss_hot | 13.622 | % | schematic |
| de_p1db | ss_cold | 20.7197 | % | schematic |
| de_p1db | ff_hot | 15.5084 | % | schematic |
| de_p1db | ff_cold | 21.1225 | % | schematic |
| pae_backoff_ratio | tt | 0.5701 |  | schematic |
| pae_backoff_ratio | ss_hot | -0.0996 |  | schematic |
| pae_backoff_ratio | ss_cold | 0.672 |  | schematic |
| pae_backoff_ratio | ff_hot | 0.3404 |  | schematic |
| pae_backoff_ratio | ff_cold | 0.7179 |  | schematic |
| off_gate_margin | tt | 523.736 | mV | schematic |
| off_gate_margin | ss_hot | 529.876 | mV | schematic |
| off_gate_margin | ss_cold | 652.659 | mV | schematic |
| off_gate_margin | ff_hot | 372.369 | mV | schematic |
| off_gate_margin | ff_cold | 475.197 | mV | schematic |
| iq_trimmed | tt sample 1 | 0.718091 | % | schematic |
| iq_trimmed | tt sample 2 | 1.83136 | % | schematic |
| iq_trimmed | tt sample 3 | 0.126 | % | schematic |
| iq_trimmed | tt sample 4 | 1.02664 | % | schematic |
| iq_trimmed | tt sample 5 | 0.684909 | % | schematic |
| iq_trimmed | tt sample 6 | 2.19036 | % | schematic |
| iq_trimmed | tt sample 7 | 3.899 | % | schematic |
| iq_trimmed | tt sample 8 | 2.28973 | % | schematic |
| iq_trimmed | tt sample 9 | 1.23964 | % | schematic |
| iq_trimmed | tt sample 10 | 2.13627 | % | schematic |
| iq_trimmed | ss_hot sample 1 | 0.736818 | % | schematic |
| iq_trimmed | ss_hot sample 2 | 1.15982 | % | schematic |
| iq_trimmed | ss_hot sample 3 | 0.0776364 | % | schematic |
| iq_trimmed | ss_hot sample 4 | 0.937909 | % | schematic |
| iq_trimmed | ss_hot sample 5 | 0.34 | % | schematic |
| iq_trimmed | ss_hot sample 6 | 1.16373 | % | schematic |
| iq_trimmed | ss_hot sample 7 | 2.88491 | % | schematic |
| iq_trimmed | ss_hot sample 8 | 2.19673 | % | schematic |
| iq_trimmed | ss_hot sample 9 | 0.639091 | % | schematic |
| iq_trimmed | ss_hot sample 10 | 1.30027 | % | schematic |
| iq_trimmed | ss_cold sample 1 | 0.649364 | % | schematic |
| iq_trimmed | ss_cold sample 2 | 1.40645 | % | schematic |
| iq_trimmed | ss_cold sample 3 | 0.0431818 | % | schematic |
| iq_trimmed | ss_cold sample 4 | 1.253 | % | schematic |
| iq_trimmed | ss_cold sample 5 | 0.315455 | % | schematic |
| iq_trimmed | ss_cold sample 6 | 1.84027 | % | schematic |
| iq_trimmed | ss_cold sample 7 | 3.57482 | % | schematic |
| iq_trimmed | ss_cold sample 8 | 2.65227 | % | schematic |
| iq_trimmed | ss_cold sample 9 | 1.148 | % | schematic |
| iq_trimmed | ss_cold sample 10 | 1.86218 | % | schematic |
| iq_trimmed | ff_hot sample 1 | 0.907273 | % | schematic |
| iq_trimmed | ff_hot sample 2 | 1.75445 | % | schematic |
| iq_trimmed | ff_hot sample 3 | 0.119182 | % | schematic |
| iq_trimmed | ff_hot sample 4 | 1.18609 | % | schematic |
| iq_trimmed | ff_hot sample 5 | 1.24164 | % | schematic |
| iq_trimmed | ff_hot sample 6 | 1.99691 | % | schematic |
| iq_trimmed | ff_hot sample 7 | 4.21973 | % | schematic |
| iq_trimmed | ff_hot sample 8 | 2.17627 | % | schematic |
| iq_trimmed | ff_hot sample 9 | 1.24373 | % | schematic |
| iq_trimmed | ff_hot sample 10 | 2.48091 | % | schematic |
| iq_trimmed | ff_cold sample 1 | 0.916 | % | schematic |
| iq_trimmed | ff_cold sample 2 | 2.60455 | % | schematic |
| iq_trimmed | ff_cold sample 3 | 0.257273 | % | schematic |
| iq_trimmed | ff_cold sample 4 | 1.65473 | % | schematic |
| iq_trimmed | ff_cold sample 5 | 1.19909 | % | schematic |
| iq_trimmed | ff_cold sample 6 | 2.99109 | % | schematic |
| iq_trimmed | ff_cold sample 7 | 5.25582 | % | schematic |
| iq_trimmed | ff_cold sample 8 | 2.92555 | % | schematic |
| iq_trimmed | ff_cold sample 9 | 1.43655 | % | schematic |
| iq_trimmed | ff_cold sample 10 | 3.41591 | % | schematic |
| iq_untrimmed | tt sample 1 | 1.00291 | % | schematic |
| iq_untrimmed | tt sample 2 | 8.348 | % | schematic |
| iq_untrimmed | tt sample 3 | 5.53027 | % | schematic |
| iq_untrimmed | tt sample 4 | 5.77382 | % | schematic |
| iq_untrimmed | tt sample 5 | 2.98527 | % | schematic |
| iq_untrimmed | tt sample 6 | 2.325 | % | schematic |
| iq_untrimmed | tt sample 7 | 5.95336 | % | schematic |
| iq_untrimmed | tt sample 8 | 2.34455 | % | schematic |
| iq_untrimmed | tt sample 9 | 5.036 | % | schematic |
| iq_untrimmed | tt sample 10 | 6.13564 | % | schematic |
| iq_untrimmed | ss_hot sample 1 | 16.5613 | % | schematic |
| iq_untrimmed | ss_hot sample 2 | 10.2167 | % | schematic |
| iq_untrimmed | ss_hot sample 3 | 11.9751 | % | schematic |
| iq_untrimmed | ss_hot sample 4 | 12.1527 | % | schematic |
| iq_untrimmed | ss_hot sample 5 | 13.9301 | % | schematic |
| iq_untrimmed | ss_hot sample 6 | 14.339 | % | schematic |
| iq_untrimmed | ss_hot sample 7 | 19.5258 | % | schematic |
| iq_untrimmed | ss_hot sample 8 | 17.0307 | % | schematic |
| iq_untrimmed | ss_hot sample 9 | 12.5918 | % | schematic |
| iq_untrimmed | ss_hot sample 10 | 11.348 | % | schematic |
| iq_untrimmed | ss_cold sample 1 | 17.2657 | % | schematic |
| iq_untrimmed | ss_cold sample 2 | 8.55973 | % | schematic |
| iq_untrimmed | ss_cold sample 3 | 11.1266 | % | schematic |
| iq_untrimmed | ss_cold sample 4 | 11.3538 | % | schematic |
| iq_untrimmed | ss_cold sample 5 | 13.5566 | % | schematic |
| iq_untrimmed | ss_cold sample 6 | 14.2495 | % | schematic |
| iq_untrimmed | ss_cold sample 7 | 21.5843 | % | schematic |
| iq_untrimmed | ss_cold sample 8 | 18.1055 | % | schematic |
| iq_untrimmed | ss_cold sample 9 | 11.9966 | % | schematic |
| iq_untrimmed | ss_cold sample 10 | 10.4343 | % | schematic |
| iq_untrimmed | ff_hot sample 1 | 26.4155 | % | schematic |
| iq_untrimmed | ff_hot sample 2 | 36.4914 | % | schematic |
| iq_untrimmed | ff_hot sample 3 | 33.4789 | % | schematic |
| iq_untrimmed | ff_hot sample 4 | 34.1775 | % | schematic |
| iq_untrimmed | ff_hot sample 5 | 30.6239 | % | schematic |
| iq_untrimmed | ff_hot sample 6 | 30.1549 | % | schematic |
| iq_untrimmed | ff_hot sample 7 | 20.8235 | % | schematic |
| iq_untrimmed | ff_hot sample 8 | 24.6049 | % | schematic |
| iq_untrimmed | ff_hot sample 9 | 33.3425 | % | schematic |
| iq_untrimmed | ff_hot sample 10 | 33.9913 | % | schematic |
| iq_untrimmed | ff_cold sample 1 | 23.9737 | % | schematic |
| iq_untrimmed | ff_cold sample 2 | 37.6641 | % | schematic |
| iq_untrimmed | ff_cold sample 3 | 33.3329 | % | schematic |
| iq_untrimmed | ff_cold sample 4 | 34.2388 | % | schematic |
| iq_untrimmed | ff_cold sample 5 | 29.8896 | % | schematic |
| iq_untrimmed | ff_cold sample 6 | 28.9411 | % | schematic |
| iq_untrimmed | ff_cold sample 7 | 16.0612 | % | schematic |
| iq_untrimmed | ff_cold sample 8 | 21.3015 | % | schematic |
| iq_untrimmed | ff_cold sample 9 | 33.0499 | % | schematic |
| iq_untrimmed | ff_cold sample 10 | 33.8241 | % | schematic |
| idle_current | tt | 17.7847 | mA | schematic |
| startup | tt | 9.438 | us | schematic |
| startup | ss_hot | 9.484 | us | schematic |
| startup | ss_cold | 9.491 | us | schematic |
| startup | ff_hot | 9.417 | us | schematic |
| startup | ff_cold | 9.426 | us | schematic |
| mu_stability | tt | 1.0244 |  | schematic |
| mu_stability | ss_hot | 1.023 |  | schematic |
| mu_stability | ss_cold | 1.0239 |  | schematic |
| mu_stability | ff_hot | 1.0252 |  | schematic |
| mu_stability | ff_cold | 1.0264 |  | schematic |
| model_p1db | tt | 0.3092 | dB | schematic |
| model_p1db | ss_hot | 0.4015 | dB | schematic |
| model_p1db | ss_cold | 0.3182 | dB | schematic |
| model_p1db | ff_hot | 0.3176 | dB | schematic |
| model_p1db | ff_cold | 0.1527 | dB | schematic |
| logic_bench | tt | 0.0 |  | configured |
| logic_reset | tt | 0.0 |  | configured |
| flow_violations | tt | 0.0 |  | configured |
| flow_setup_slack | tt | 148.9706 | ns | configured |
| flow_hold_slack | tt | 0.0762 | ns | configured |
| hd2_p1db | tt | -24.4326 | dBc | schematic |
| hd2_p1db | ss_hot | -17.663 | dBc | schematic |
| hd2_p1db | ss_cold | -23.9746 | dBc | schematic |
| hd2_p1db | ff_hot | -23.1035 | dBc | schematic |
| hd2_p1db | ff_cold | -32.3414 | dBc | schematic |
| pae_p1db_tt | tt | 12.0234 | % | schematic |
| driver_gate_drain | tt | 2.25376 | V | schematic |
| driver_gate_drain | ss_hot | 2.26236 | V | schematic |
| driver_gate_drain | ss_cold | 2.40114 | V | schematic |
| driver_gate_drain | ff_hot | 2.56216 | V | schematic |
| driver_gate_drain | ff_cold | 2.4251 | V | schematic |
| driver_gate_source | tt | 2.41584 | V | schematic |
| driver_gate_source | ss_hot | 2.49396 | V | schematic |
| driver_gate_source | ss_cold | 2.525 | V | schematic |
| driver_gate_source | ff_hot | 2.31146 | V | schematic |
| driver_gate_source | ff_cold | 2.32397 | V | schematic |
| switch_gate_bulk | tt | 2.24483 | V | schematic |
| switch_gate_bulk | ss_hot | 1.87471 | V | schematic |
| switch_gate_bulk | ss_cold | 1.89884 | V | schematic |
| switch_gate_bulk | ff_hot | 2.52683 | V | schematic |
| switch_gate_bulk | ff_cold | 2.5759 | V | schematic |
| cascode_drain_source | tt | 2.41054 | V | schematic |
| cascode_drain_source | ss_hot | 2.012 | V | schematic |
| cascode_drain_source | ss_cold | 2.41024 | V | schematic |
| cascode_drain_source | ff_hot | 2.31286 | V | schematic |
| cascode_drain_source | ff_cold | 2.7016 | V | schematic |
| segment_drain_gate | tt | 1.64291 | V | schematic |
| segment_drain_gate | ss_hot | 1.23214 | V | schematic |
| segment_drain_gate | ss_cold | 1.17134 | V | schematic |
| segment_drain_gate | ff_hot | 2.11327 | V | schematic |
| segment_drain_gate | ff_cold | 2.11207 | V | schematic |
| driver_bus_swing | tt | 0.7526 | V | schematic |
| driver_bus_swing | ss_hot | 0.7069 | V | schematic |
| driver_bus_swing | ss_cold | 0.6829 | V | schematic |
| driver_bus_swing | ff_hot | 0.821 | V | schematic |
| driver_bus_swing | ff_cold | 0.8076 | V | schematic |
| driver_gm_hold | tt | 1.50938 |  | schematic |
| driver_gm_hold | ss_hot | 1.42577 |  | schematic |
| driver_gm_hold | ss_cold | 1.39582 |  | schematic |
| driver_gm_hold | ff_hot | 1.53181 |  | schematic |
| driver_gm_hold | ff_cold | 1.52594 |  | schematic |
| gain_four | tt | 5.4946 | dB | schematic |
| gain_four | ss_hot | 2.6279 | dB | schematic |
| gain_four | ss_cold | 5.6764 | dB | schematic |
| gain_four | ff_hot | 4.465 | dB | schematic |
| gain_four | ff_cold | 7.4096 | dB | schematic |
| gain_agreement | tt | 0.0089 | dB | schematic |
| gain_agreement | ss_hot | 0.0085 | dB | schematic |
| gain_agreement | ss_cold | 0.0092 | dB | schematic |
| gain_agreement | ff_hot | 0.0078 | dB | schematic |
| gain_agreement | ff_cold | 0.009 | dB | schematic |
| iq_held | tt | 0.0566364 | % | schematic |
| iq_held | ss_hot | 1.78645 | % | schematic |
| iq_held | ss_cold | 2.06636 | % | schematic |
| iq_held | ff_hot | 2.068 | % | schematic |
| iq_held | ff_cold | 1.92436 | % | schematic |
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
of about -2.6 dB returns 74% of the incident wave's amplitude, 55% of its power. The coil and the
series cap present the drain with a load for output power, not a conjugate match of its
small-signal output, so S22 is far from matched as well. The table is written by the generator from the stability
bench's post in the CI run named above: S-parameters in 50 ohm at 2.45 GHz, read between the
sweep's points by a cubic in log-frequency, with the code of the trim at 27 C held and the coil's
own model. Z_in is the impedance at rf_in with rf_out on 50 ohm. S21 is the gain from a 50 ohm
source's available power into the 50 ohm load, which carries the input's mismatch. It is the same
quantity as the rf bench's small-signal gain, taken there at -25 dBm in a transient, and agrees with
it within 0.01 dB at every corner (before commit 8737295 the transient ran with gear steps that
read it 0.28 to 0.30 dB low; engineering notes on failures).

<!-- ports begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From the stability bench's post in run ci_09d2ec2, with the code of the trim at 27 C held.

| Corner | Segments | Z_in (ohm) | S11 (dB) | S21 (dB) | S22 (dB) |
|---|---|---|---|---|---|
| tt | 4 | 11.1 - j34.4 | -2.60 | 5.50 | -2.64 |
| tt | 2 | 11.1 - j33.6 | -2.64 | 1.93 | -2.08 |
| tt | 1 | 10.9 - j33.0 | -2.64 | -2.74 | -1.85 |
| ss_hot | 4 | 10.9 - j35.2 | -2.52 | 2.64 | -2.42 |
| ss_hot | 2 | 11.0 - j34.4 | -2.58 | -1.06 | -1.99 |
| ss_hot | 1 | 11.0 - j33.8 | -2.61 | -5.74 | -1.80 |
| ss_cold | 4 | 10.9 - j35.3 | -2.53 | 5.69 | -2.64 |
| ss_cold | 2 | 11.0 - j34.4 | -2.59 | 2.21 | -2.06 |
| ss_cold | 1 | 11.0 - j33.8 | -2.61 | -2.38 | -1.82 |
| ff_hot | 4 | 11.0 - j33.7 | -2.63 | 4.47 | -2.67 |
| ff_hot | 2 | 11.0 - j32.9 | -2.65 | 0.80 | -2.12 |
| ff_hot | 1 | 10.8 - j32.4 | -2.63 | -3.94 | -1.89 |
| ff_cold | 4 | 11.0 - j33.7 | -2.63 | 7.42 | -2.91 |
| ff_cold | 2 | 11.0 - j32.9 | -2.65 | 3.91 | -2.19 |
| ff_cold | 1 | 10.8 - j32.3 | -2.63 | -0.78 | -1.91 |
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

The curves and the table below are those of the circuit of commit 09d2ec2 (p1db attempt 12 with the
stage's substrate tap row), from the curves record run at tt on that commit.

![Gain and PAE against output power](jiaseg_curves.png)

The plot is drawn by jiaseg/datasheet.py (`make datasheet`) from the curves run named in the table
below.

<!-- curves begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From run curves at tt.

| Segments | Small-signal gain (dB) | P1dB (dBm) | Drain efficiency at P1dB (%) | PAE at P1dB (%) |
|---|---|---|---|---|
| 4 | 5.50 | 16.43 | 18.68 | 12.04 |
| 2 | 1.92 | 13.73 | 11.63 | 2.20 |
| 1 | -2.75 | 9.89 | 5.50 | -7.55 |
<!-- curves end -->

The small-signal gain of each setting is taken at -25 dBm of available input power. P1dB and the
efficiencies there are interpolated between the settled steps of the sweep. The four-segment P1dB
of the curves run, 16.43 dBm, differs from that of the rf run at tt in the CI run of commit 09d2ec2,
16.37 dBm, whose sweep falls in 0.5 dB steps of 120 cycles, by 0.05 dB; the small-signal gains
agree (5.4946 dB in both). With one segment the gain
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
folders sit under RECORD, a folder outside the work tree: curves and iq_temp run on commit 09d2ec2,
in the clean clone of its CI run after that run. The values and ports tables are those of the same
CI run, its values table and stability posts copied to RECORD/ci_09d2ec2/spec.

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

The record runs took 1124 s (curves) and 79 s (iq_temp), side by side, each on one core.
