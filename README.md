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

The table is from `signoff run signoff/jiaseg.toml` in the work tree of commit 11fc1b9, stopped
after its rf and isolation runs and some of its trim runs, and from single benches run with
`signoff sim` on the same design; every figure is from the schematic, with junction areas and
estimated wire loads. It is not a CI run. Worst figures over the five corners:

| Row | Limit | Worst figure | Unit | Where | Status |
|---|---|---|---|---|---|
| function_tt | at least 13 | 13.99 | dBm | tt | met |
| p1db | at least 13 | 11.50 | dBm | ss_hot | missed (13.59 at ff_hot, 14.28 at ff_cold) |
| de_p1db | at least 28 | 12.96 | % | ss_hot | missed (17.6 at tt) |
| pae_backoff_ratio | at least 1.4 | 0.21 | | ss_hot | missed (0.70 at tt); not formed at ff_cold |
| off_gate_margin | at least 100 | 560.3 | mV | tt | met at tt; the other corners' runs stopped at the segment switch, before the ramp fix |
| iq_trimmed | at most 10 | 2.77 | % | tt sample | met at tt, other corners in doc/trim_budget.md |
| idle_current | at most 20 | 18.8 | mA | tt sample | met |
| mu_stability | at least 1 | 1.095 | | ff_hot, 0.1 GHz, trim mode | met |
| startup | at most 20 | 9.5 | us | crossings | met |
| dac_monotonic | at most 0 | 0 | | every corner | met |
| driver_gate_drain | at most 3.0 | 2.52 | V | ff_hot | met |
| switch_gate_bulk | at most 3.0 | 2.51 | V | ff_hot | met |
| hd2_p1db | at most -30 | -15.97 | dBc | ss_hot | stretch, missed |
| pae_p1db_tt | at least 35 | 14.1 | % | tt | stretch, missed |

Four-segment small-signal gain: 8.0 dB at tt, 4.7 dB at ss_hot, 6.6 dB at ff_hot and 10.9 dB at
ff_cold (rf bench, same run). The crossings of the corners are in doc/crossings.md.

The power stage is drawn (layout/jiaseg_power_stage.tcl, doc/jiaseg_power_stage_layout.png): the
kit's KLayout DRC deck finds no error in `signoff run signoff/jiaseg_power_stage.toml`, its planted
layout fault is caught, and `make stage-lvs` matches it with its schematic. Magic cannot extract the
isolated p-wells, so `make extract` (layout/extract.py) adds an isolbox on each to Magic's netlist of
the stage; signoff takes it as the stage's extracted netlist (pex passes, 1702 fF of wiring), and on
it off_gate_margin is met at every corner, worst 374.6 mV at ff_hot and 532.7 mV at tt (same run, in
the work tree). signoff's own layout match cannot read the isolated p-wells, and signoff/jiaseg.toml
still simulates the stage's schematic. Rows not met stand in signoff/pending with their reason and
best figure.

## Definitions

- Output power, and every dBm unless marked, is the fundamental at the 50 ohm load on rf_out.
- Input power is the available power of the 50 ohm source.
- Drain efficiency is the output power over the power drawn from vdd, vdd_pa and vddd together.
- PAE subtracts the source's available power from the output power before dividing by the same
  supply power.
- P1dB is the output power at which the four-segment gain has fallen 1 dB below its small-signal
  value at -25 dBm, interpolated between settled 0.5 dB steps.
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

Run times, read off this machine's runs: the rf bench takes about 8 minutes of one core at tt
(`signoff sim`, about 70 s of trim at steps of up to 1 ns, then about 0.6 us of RF) and the
isolation bench about 7, against a budget of 6. The whole CI run of commit 9cbfb65 took 3507 s (58
minutes) on 8 cores, against an aim of 30 minutes; no CI run of the present design is recorded
here yet.

## Packages

The measurement code uses numpy, scipy and scikit-rf from PyPI, installed by the Makefile into a
virtual environment under build/. The logic runs in the benches through ngspice's d_cosim with a
Verilator model built by ngspice's vlnggen script; its testbench runs in Icarus Verilog.
