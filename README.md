# jiaseg

jiaseg is a 2.45 GHz power-amplifier driver hard macro on IHP SG13G2 sg13_hv devices. A resistively
loaded common-source driver feeds a cascoded power stage of four equal segments, and an L-match of a
shunt coil and a series cap_cmim presents 50 ohm to the drain. Static pins enable one, two or four
segments together with the same share of driver slices, so the standing current follows the output
level. A replica bias sets the gate voltage of the stage, and a successive-approximation search in
the trim logic sets its 8-bit code once in production against a tester reference, with a clocked
StrongARM comparator.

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

RESULTS_TABLE

Every figure above is from the schematic, simulated with junction areas and estimated wire loads;
nothing is drawn or extracted yet. Rows not met stand in signoff/pending with their reason and best
figure.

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
| Driver | spice/jiaseg_driver.spice | four class-AB slices of 96 um with rppd loads, per-slice input coupling and bias switch, 10 pF output coupling |
| Power stage | spice/jiaseg_power_stage.spice | four cascoded 240 um segments, series switch in an isolated p-well, shunt switch, 1/16 sense replica, Rb, cascode-gate decoupling |
| Bias | spice/jiaseg_bias.spice | beta multiplier with start-up, current-steering 8-bit DAC, diode replica, driver bias, two rsil sense resistors |
| Comparator | spice/jiaseg_comparator.spice | clocked StrongARM, NOR latch, enable, output on vddd |
| Level shifter | spice/jiaseg_level_shifter.spice | vddd to vdd, cross-coupled with 16:1 pull-downs |
| Output match | spice/jiaseg_lmatch.spice | 4.7 nH coil with Q = 10 at 2.45 GHz, 15 pF DC block, 5 kohm bleed, supply decoupling |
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
through benches/tester.inc. Each runs the trim with the logic first and then its own measurement, in
the same transient, because the co-simulated logic cannot restart in a second analysis (see
doc/failures.md). Python in jiaseg/ reduces the waveforms.

| Bench | What it runs | Figures |
|---|---|---|
| rf | trim; a rough 2 dB sweep; a 0.5 dB sweep around compression with three back-off steps; two segments from 10 dB below compression up | p1db_dbm, de_p1db_pct, pae_p1db_pct, hd2_p1db_dbc, pae_ratio |
| isolation | trim; sweeps for the 1 dB compressed input; one and two segments at that drive; DC sweep of a segment device | off_gate_margin_mv |
| trim | trim; trimmed code held; code 128 held | iq_error_pct, iq_untrimmed_error_pct, idd_ma |
| stability | trim; S-parameters from 0.1 to 10 GHz with four, two and one segments and in trim mode | mu_min |
| startup | 100 us ramp of every supply at code 128 | settle_us |
| logic | self-checking testbench and reset check in Icarus Verilog | failures, unknown_outputs |

## Sign-off

`signoff` is the sign-off tool this project needs; it is installed on the machine and is not part of
the repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

```
make        # installs the Python packages, builds the logic, runs the rf bench at tt and prints its figures
make test   # installs, builds, runs pytest and `signoff run` on every configuration in signoff/
```

CI runs `bash .ci/run`, which installs what it needs and calls `make test`.

RUN_TIMES

## Packages

The measurement code uses numpy, scipy and scikit-rf from PyPI, installed by the Makefile into a
virtual environment under build/. The logic runs in the benches through ngspice's d_cosim with a
Verilator model built by ngspice's vlnggen script; its testbench runs in Icarus Verilog.
