# jiaseg

jiaseg is a 2.45 GHz power-amplifier driver hard macro on IHP SG13G2 sg13_hv devices. A resistively
loaded common-source driver feeds a cascoded power stage of four equal segments, and an L-match of a
shunt coil and a series cap_cmim presents 50 ohm to the drain. Static pins enable one, two or four
segments, so the stage's standing current follows the output level; every driver slice stays on. A replica bias sets the gate voltage of the stage, and a successive-approximation search in
the trim logic sets its 8-bit code once in production, at 27 C and 2.5 V, against a tester
reference, with a clocked StrongARM comparator. The code is then held on code_in over the whole
temperature and supply range.

```
 rf_in -[Cin]- DRIVER (4 slices, rppd loads) -[Cc]-+- gate bus -+- Ss -+- seg0 -+  cascodes
                                                   |            +- Ss -+- seg1 -+  (gates at vdd_pa,
                                V_G ---[Rb]--------+            +- Ss -+- seg2 -+   RF-grounded)
                                                                +- Ss -+- seg3 -+- drain -[Cs]- rf_out
 BIAS: beta multiplier - 8-bit DAC - diode replica - V_G        sense replica - rsil -+   |
       iref_trim - rsil ------------------------------------------- COMPARATOR ------+  coil to vdd_pa
 LOGIC (vddd): SAR search, code mux, segment decode - level shifters - switches, DAC, driver slices
```

## Results

The table is the signoff table of `signoff run signoff/jiaseg.toml` in the CI run (`bash .ci/run`
on a clean clone) of commit 9cbfb65, at every corner of the specification and with ten mismatch
samples where a row asks for them, all on the schematic. Its verdict was SIGNOFF FAIL. The rf runs
at tt, ss_hot and ff_hot and the isolation run at ff_hot stopped with a time step too small near
+10 to +11 dBm of drive, and any ngspice error voids a run, so the rf rows have no CI figure. Both
planted faults were caught (2 of 2).

| Row | Limit | Worst figure | Unit | Where | Status |
|---|---|---|---|---|---|
| function_tt | at least 13 | - | dBm | - | not measured |
| p1db | at least 13 | - | dBm | - | not measured |
| de_p1db | at least 28 | - | % | - | not measured |
| pae_backoff_ratio | at least 1.4 | - |  | - | not measured |
| off_gate_margin | at least 100 | - | mV | - | not measured |
| iq_trimmed | at most 10 | 8.3092 | % | ff_cold sample 3 | met on the schematic |
| iq_untrimmed | no limit | 29.096 | % | tt sample 1 | measured on the schematic (stretch) |
| idle_current | at most 20 | 14.307 | mA | tt | met on the schematic |
| startup | at most 20 | 0 | us | tt | met on the schematic |
| mu_stability | at least 1 | 1.0667 |  | ff_hot | met on the schematic |
| model_p1db | at most 0.7 | - | dB | - | not measured |
| logic_bench | at most 0 | 0 |  | tt | met |
| logic_reset | at most 0 | 0 |  | tt | met |
| flow_violations | at most 0 | - |  | - | not measured |
| flow_setup_slack | at least 0 | - | ns | - | not measured |
| flow_hold_slack | at least 0 | - | ns | - | not measured |
| hd2_p1db | at most -30 | - | dBc | - | not measured (stretch) |
| pae_p1db_tt | at least 35 | - | % | - | not measured (stretch) |

The first sweep of the rf bench on this design reached 14.4 dBm of output at +10 dBm of input at
tt, with the gain 0.95 dB below its small-signal value of 5.4 dB (signoff sim, rf bench, tt,
schematic, by hand from its log). Off-gate margins of 554 mV at tt and 564 mV at ss_hot were
printed by the isolation runs of the same CI run. Commit f13315c keeps the two-segment sweep 2 dB
below compression; it has not had a CI run. Its rf bench at tt (`signoff sim signoff/jiaseg.toml
rf --corner tt`, schematic) gave P1dB 14.75 dBm (function_tt met there), drain efficiency at P1dB
19.7%, PAE at P1dB 12.5%, second harmonic -17.6 dBc and 5.4 dB of small-signal gain; the PAE
ratio was not measured, as the two-segment sweep did not reach the back-off output.

Every figure above is from the schematic, simulated with junction areas and estimated wire loads.
The power stage is drawn (layout/jiaseg_power_stage.tcl): the kit's KLayout DRC deck finds no
error, and `make stage-lvs` matches it with its schematic, but nothing is extracted yet. Rows not met stand in signoff/pending with their reason and best
figure; the verdict of these runs is not SIGNOFF PASS.

## Definitions

- Output power, and every dBm unless marked, is the fundamental at the 50 ohm load on rf_out.
- Input power is the available power of the 50 ohm source.
- Drain efficiency is the output power over the power drawn from vdd, vdd_pa and vddd together.
- PAE subtracts the source's available power from the output power before dividing by the same
  supply power.
- P1dB is the output power at which the four-segment gain has fallen 1 dB below its small-signal
  value at -25 dBm, interpolated in a stepped sweep of 0.5 dB.
- The PAE ratio compares two against four segments at the same output power, 9 dB below the
  four-segment P1dB.
- The trim logic's own supply current is not in these figures: it runs in co-simulation and has no
  transistors in the benches.

## Blocks

| Block | File | Contents |
|---|---|---|
| Driver | spice/jiaseg_driver.spice | four class-AB slices of 240 um with rppd loads, always on, per-slice input coupling, 10 pF output coupling |
| Power stage | spice/jiaseg_power_stage.spice | four cascoded 240 um segments, series switch in an isolated p-well whose wells follow the RF, shunt switch, 1/16 sense replica, Rb, cascode-gate decoupling |
| Bias | spice/jiaseg_bias.spice | beta multiplier with start-up, monotonic current-steering 8-bit DAC, diode replica, driver bias, two rsil sense resistors |
| Comparator | spice/jiaseg_comparator.spice | clocked StrongARM, NOR latch, enable, output on vddd |
| Level shifter | spice/jiaseg_level_shifter.spice | vddd to vdd, cross-coupled with 16:1 pull-downs |
| Output match | spice/jiaseg_lmatch.spice | 4.7 nH coil with Q = 10 at 2.45 GHz, 15 pF DC block, 2 kohm bleed, supply decoupling |
| Top level | spice/jiaseg.spice | wires only |
| Trim logic | rtl/jiaseg_trim.sv | search, code mux, segment decode, trim_done, trim_fault |

The coil is a lumped element with its series loss and sits outside the drawn core.

## Ports

| Port | Direction | Level | Function |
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

## Benches

Benches are plain ngspice decks in benches/, sharing the tester, the co-simulated logic and the macro
through benches/tester.inc, and the stepped source through benches/drive.inc. The rf, isolation and
stability benches trim first at 27 C and 2.5 V in the corner's process and mismatch sample
(benches/trim_hold.ngs), then cut the logic off, hold its outputs from bench sources and return to
the corner's temperature and supplies, as the product is trimmed once and then used. Each prints the
quiescent-current error with that held code. Their RF part is a transient of its own; a drive step
is armed while the run is paused (benches/drive.ngs), and the four-segment sweep
(benches/compression.ngs) jumps once above compression and then falls, because the bias settles
quickly only after a fall in drive (doc/failures.md). Python in jiaseg/ reduces the waveforms.

| Bench | What it runs | Figures |
|---|---|---|
| rf | trim at 27 C; small signal at -25 dBm; four segments from past compression down in 0.5 dB steps; four and two segments in steps that bracket the output 9 dB under P1dB | gain_db, p1db_dbm, de_p1db_pct, pae_p1db_pct, hd2_p1db_dbc, both back-off gains and PAEs, pae_ratio, peak device voltages |
| isolation | trim at 27 C; threshold sweep of a segment device; the same sweep to full drive; one and two segments at that drive | off_gate_margin_mv, printed only when full drive was found |
| trim | trim at the corner; trimmed code held; code 128 held | iq_error_pct, iq_untrimmed_error_pct, idd_ma |
| dac | every code at 2.3 V, bias block alone | falling_steps |
| trimsplit | the trim error taken apart at held codes (doc/trim_budget.md) | iq_cross_error_pct and its parts |
| stability | trim at 27 C; S-parameters from 0.1 to 10 GHz with four, two and one segments and in trim mode | mu_min, with its frequency and setting |
| startup | 100 us ramp of every supply at code 128, counted from 90% of every supply | settle_us |
| logic | self-checking testbench and reset check in Icarus Verilog | failures, unknown_outputs |

## Sign-off

`signoff` is the sign-off tool this project needs; it is installed on the machine and is not part of
the repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

```
make        # installs the Python packages, builds the logic, runs the rf bench at tt and prints its figures
make test   # installs, builds, runs make stage-lvs, pytest and `signoff run` on every configuration in signoff/
```

CI runs `bash .ci/run`, which installs what it needs and calls `make test`.

Run times, read off this machine's runs: the longest bench is rf, about 15 minutes of one core at
tt (about 70 s of trim at steps of up to 1 ns, then about 0.9 us of RF at steps near 7 ps), against
a budget of 5 minutes. The whole CI run of commit 9cbfb65 took 3507 s (58 minutes) on 8 cores,
against an aim of 30 minutes; the ten mismatch samples of the trim bench at five corners and the
rf and isolation benches at five corners take most of it.

## Packages

The measurement code uses numpy, scipy and scikit-rf from PyPI, installed by the Makefile into a
virtual environment under build/. The logic runs in the benches through ngspice's d_cosim with a
Verilator model built by ngspice's vlnggen script; its testbench runs in Icarus Verilog.
