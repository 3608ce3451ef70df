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
 LOGIC (vddd): SAR search, code mux, segment decode - level shifters - switches, DAC, driver slices
```

## Features

- 2.45 GHz, 50 ohm in and out, the output matched on chip by a 4.7 nH coil (Q = 10) and a 15 pF
  series capacitor.
- Four cascoded 240 um segments, each with a series switch in an isolated p-well and a shunt
  switch, selected as one, two or four by seg_sel[1:0].
- Quiescent current of the four segments trimmed to 11 mA by an 8-bit monotonic current-steering
  DAC, with the code read out on code_out[7:0] and a fault flag for a search that ends at 0 or 255.
- Trim logic on the 1.2 V logic supply, placed and routed by the kit's stock OpenROAD flow, with a
  2 MHz trim clock.
- Drawn power stage, DRC-clean, matched with its schematic, and simulated from its extraction.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm source, AC-coupled inside |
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

## Results

The table is the sign-off table of the CI run of commit 13c0517 (`bash .ci/run` on a clean clone),
as the project README gives it under Results. It holds the worst figure over the five corners, with
ten mismatch samples where a row asks for them. Every analog figure of that run was simulated on
the schematic of the macro, with junction areas and estimated wire loads. The logic rows are RTL
simulations in Icarus Verilog. The rows p1db, de_p1db and pae_backoff_ratio are open in the pending
list of the specification.

| Row | Limit | Worst figure | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| function_tt | at least 13 | 14.00 | dBm | tt | met | schematic |
| p1db | at least 13 | 11.55 | dBm | ss_hot | missed (13.60 at ff_hot, 14.04 at ss_cold, 14.23 at ff_cold) | schematic |
| de_p1db | at least 28 | 13.30 | % | ss_hot | missed (best 20.55 at ss_cold, 17.93 at tt) | schematic |
| pae_backoff_ratio | at least 1.4 | 0.27 | | ss_hot | missed (0.72 at tt, best 0.88 at ff_cold) | schematic |
| off_gate_margin | at least 100 | 407.9 | mV | ff_hot | met | schematic |
| iq_trimmed | at most 10 | 5.53 | % | ff_cold sample 8 | met | schematic |
| iq_untrimmed | no limit | 66.1 | % | | reported (stretch) | schematic |
| idle_current | at most 20 | 18.19 | mA | tt | met | schematic |
| startup | at most 20 | 9.51 | us | ss_hot | met | schematic |
| mu_stability | at least 1 | 1.095 | | ff_hot, 0.1 GHz, trim mode | met | schematic |
| model_p1db | at most 0.7 | - | dB | - | not built | model (not built) |
| logic_bench | at most 0 | 0 | | tt | met | RTL |
| logic_reset | at most 0 | 0 | | tt | met | RTL |
| flow_violations, flow_setup_slack, flow_hold_slack | | - | | - | not built | |
| hd2_p1db | at most -30 | -15.21 | dBc | ss_hot | missed (stretch) | schematic |
| pae_p1db_tt | at least 35 | 14.69 | % | tt | missed (stretch) | schematic |
| driver_gate_drain | at most 3.0 | 2.52 | V | ff_hot | met | schematic |
| switch_gate_bulk | at most 3.0 | 2.32 | V | ff_hot | met | schematic |
| dac_monotonic | at most 0 | 0 | | every corner, 2.3 V, -40 and 105 C | met | schematic |

The four-segment small-signal gain in the same run was 8.4 dB at tt, 5.1 dB at ss_hot, 9.2 dB at
ss_cold, 7.0 dB at ff_hot and 11.2 dB at ff_cold.

### At tt with the extracted stage

Since that run, every bench simulates the power stage from its extraction. The rf bench was run
once at tt on the tree of this datasheet, and the table below is written from its values table by
the generator. It is not a sign-off run, as it covers one corner without mismatch samples. The
netlist column is the run's own marking, which stays schematic while any cell is simulated from its
schematic. In this run the power stage came from its extraction and the driver, bias, comparator,
level shifters and match from their schematics.

<!-- values begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From the values table of run rf.

| Row | Where | Figure | Unit | Netlist |
|---|---|---|---|---|
| function_tt | tt | 14.5319 | dBm | schematic |
| p1db | tt | 14.5319 | dBm | schematic |
| de_p1db | tt | 18.1489 | % | schematic |
| pae_backoff_ratio | tt | 0.6628 |  | schematic |
| hd2_p1db | tt | -17.8481 | dBc | schematic |
| pae_p1db_tt | tt | 13.9988 | % | schematic |
| driver_gate_drain | tt | 2.15625 | V | schematic |
| switch_gate_bulk | tt | 1.97776 | V | schematic |
<!-- values end -->

## Typical curves

The curves were run at tt on the extracted stage, after a trim at 27 C and 2.5 V (the curves
bench). Each setting is swept downwards in settled steps of drive, from about 2 dB past its 1 dB
compression to about 15 dB below it. The first step rises and takes 150 cycles. Six falls of 0.7 dB
through compression take 40 cycles each and five falls of 2.5 dB below it take 100. These are the
lengths after which falls of those sizes read within 0.05 dB of settled in the other benches. The
drive is kept at or under 11.2 dBm. Each step is reduced over its last 10 cycles, and its input is
the available power measured from the source waveform. Output power is the fundamental at the 50
ohm load, and drain efficiency and PAE divide by the power of every supply (vdd, vdd_pa and vddd).

![Gain and PAE against output power](jiaseg_curves.png)

The plot is drawn by jiaseg/datasheet.py (`make datasheet`) from the curves run named in the table
below.

<!-- curves begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From run curves at tt.

| Segments | Small-signal gain (dB) | P1dB (dBm) | Drain efficiency at P1dB (%) | PAE at P1dB (%) |
|---|---|---|---|---|
| 4 | 7.41 | 14.59 | 18.25 | 14.07 |
| 2 | 3.85 | 11.65 | 11.08 | 5.33 |
| 1 | -0.76 | 7.78 | 5.38 | -2.69 |
<!-- curves end -->

The small-signal gain of each setting is taken at -25 dBm of available input power. P1dB and the
efficiencies there are interpolated between the settled steps of the sweep. The four-segment P1dB
of the curves run differs from that of the rf run, whose sweep falls in 0.5 dB steps, by less than
0.1 dB. With one segment the gain is below 0 dB, so its PAE is negative.

### Quiescent current over temperature

The code was trimmed at 27 C and 2.5 V, then held while the temperature was stepped from -40 to
105 C (the iq_temp bench). Each point is the operating point of the four segments in mission mode
with no signal, at the supplies of tt, and the current is that of the vdd_pa branch.

![Four-segment quiescent current against temperature](jiaseg_iq_temp.png)

The plot is drawn by jiaseg/datasheet.py (`make datasheet`) from the iq_temp run named in the
table below.

<!-- iq_temp begin -->
<!-- written by jiaseg/datasheet.py (make datasheet), which rewrites this block -->
From run iq_temp at tt, with code 100 held.

| Temperature (C) | Quiescent current (mA) |
|---|---|
| -40 | 9.80 |
| -25 | 10.02 |
| -10 | 10.27 |
| 5 | 10.55 |
| 20 | 10.85 |
| 35 | 11.17 |
| 50 | 11.52 |
| 65 | 11.88 |
| 80 | 12.26 |
| 95 | 12.66 |
| 105 | 12.93 |
<!-- iq_temp end -->

## Layout

![Layout of the power stage](jiaseg_power_stage_layout.png)

The picture shows the drawn power stage (`make layout-png`). Of the analog blocks only the power
stage is drawn. The coil is a lumped element and sits outside the drawn core.

## How the figures were made

The record benches run longer than CI allows and are run by hand, one core each, at tt. Their run
folders sit under RECORD, which was /work/runs_sheet/record for the figures above: curves,
iq_temp and rf.

```
make install build layout extract
make curves RECORD=/work/runs_sheet/record
make iq-temp RECORD=/work/runs_sheet/record
make rf-record RECORD=/work/runs_sheet/record
make datasheet RECORD=/work/runs_sheet/record
```

make curves, make iq-temp and make rf-record each call `signoff sim signoff/jiaseg.toml BENCH
--corner tt --out RECORD/BENCH -j 1`. make rf-record exits non-zero, because rows of the
specification miss at tt, while its values table is complete. make datasheet reads RECORD/curves, RECORD/iq_temp and the values table of
RECORD/rf (VALUES sets another one), redraws both plots and rewrites the three generated tables.
It stops with an error, and writes nothing, when a table is missing or cannot be read.

The runs named above took 1506 s (curves), 91 s (iq_temp) and 446 s (rf), each on one core of a
shared machine.
