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
       constant-gm reference (rppd) - vdrv - driver slice gates
 LOGIC (vddd): SAR search, code mux, segment decode - level shifters - switches, DAC, driver slices
```

## Results

The table gives the figures of the clean-clone `bash .ci/run` of commit 09d2ec2 (the stage's
substrate tap row, doc/failures.md) with shared/ beside the clone and an empty HOME, read from its
run folders, at every corner of the specification and with ten mismatch samples where a row asks
for them. It passed the lock check; its macro configuration ended SIGNOFF OPEN, every failure in
signoff/pending, and caught all four planted faults; the stage's configuration, run beside it,
ended SIGNOFF OPEN (the 'tool:' LVS row) and caught both of its planted faults; the run exited 0 in
2032 s. Its values table differs from that of commit 84285b6, the same circuit without the tap
row, by at most 0.002 dB in P1dB, 0.015 points in drain efficiency, 0.001 in the PAE ratio, 0.15
mV in the off-gate margin, 0.04 us in start-up and 0.22 dB in the second harmonic. Since commit 8737295 the RF transients run with the trapezoidal
integration that the decks set and a small-signal step at fine time steps (doc/failures.md, "Two
small-signal gains that should agree differ by 0.28 dB"); the runs before it read every gain about
0.28 dB low and P1dB up to 0.2 dB high. Every bench that holds the power stage simulated its extraction (layout/extract.py);
the driver, bias, comparator, level shifters and match are schematics with junction areas and
estimated wire loads, the driver's with estimated series resistance in its vdd, drain and vss
paths. The power stage is that of p1db attempt 9, and the driver is that of p1db attempt 12
(doc/attempts): a constant-transconductance reference of its own, slices of 288 um, loads of 107
ohm and three coupling squares a slice.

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

The held-code rows and the trim: every bench that trims at 27 C printed trim_temp_c = 27, and the
nominal codes were 120 at tt, 168 at both ss_hot and ss_cold, and 76 at both ff_hot and ff_cold.
The trim bench's codes over corners and samples ran from 59 to 186. Four-segment small-signal gain:
5.49 dB at tt, 2.63 dB at ss_hot, 5.68 dB at ss_cold, 4.47 dB at ff_hot and 7.41 dB at ff_cold, a
spread of 4.78 dB over the corners (5.20 dB on commit 8737295 before p1db attempt 12, 4.74 dB with
the old integration in the CI run of commit 03d7e38) against the aim of 4 dB, which is missed. Each
lies within 0.01 dB of the same deck's AC gain (row gain_agreement) and of the stability bench's
|S21|. What is left of the spread is the stage's own loss of gm at its held current; a driver that
made it up at ss_hot would cost P1dB there (gain attempt 3). The wider slices of p1db attempt 12
took 0.5 to 0.9 dB of gain over the corners, most at the cold ones. The four-segment 1 dB compression
drive was 11.88 dBm at tt, 11.84 at ss_hot, 11.41 at ss_cold, 12.75 at ff_hot and 11.79 at
ff_cold, all under the maximum input power of 14 dBm.

The crossings in doc/crossings.md were run on commit 84285b6 with the trim, stability, startup and
rf benches (the dac bench on commit a516d2e). P1dB at ss_hot_bcs (ss, 2.3 V, 105 C, bcs passives),
the crossings' own row p1db_ss_hot_bcs, reads 13.32 dBm there (hand run), against the
specification's 13 dBm; it read 12.97 dBm on commit 8737295 before p1db attempt 12, 13.18 dBm with
the old integration, and 12.84 dBm on commit d3cea70 before p1db attempt 10.

The ports at 2.45 GHz with four segments (stability bench, same run): a 50 ohm source sees 11.1 -
j34.4 ohm at tt and 10.9 - j35.3 to 11.0 - j33.7 ohm over the corners, |S11| of -2.5 to -2.6 dB,
and |S22| reads -2.4 to -2.9 dB; every setting and corner stands in the datasheet. The stability
bench's |S21| reads within 0.01 dB of the rf bench's small-signal gain at every corner (|S21| 5.50 dB
and the rf bench's gain 5.49 dB at tt); with the old integration it read 0.28 to 0.30 dB above it (doc/failures.md).

The reference run of the rf bench (`make rf-reference`: reltol 1e-4, trtol 1, half the time steps,
falls of 400 cycles) has not been run with the integration of commit 8737295. Its earlier run, at
ss_hot on the circuit of commit 3009185, shared the old integration's fault (its gear option stood
in the same sourced script, and its steps were the same 15 ps), so it did not bound the bench's
error. What bounds it now: at tt the small-signal step at 5 ps read 0.010 dB under the AC gain and
0.005 dB at 2.5 ps, and steps at 10.5 to 13 dBm moved by less than 0.01 dB between 15 and 2.5 ps
(hand runs, benches/drive.ngs). The falls of 120 cycles are not settled to the same degree: the
settling bench (code 128) leaves the output 0.054 dB above its settled level at the end of a
120-cycle fall at ss_hot with the driver of p1db attempt 12, against 0.039 dB on commit 8737295
(doc/attempts/p1db-12.md).

The stage's own compression from an ideal bus source (record bench stage_compression, `make
stage-compression`, by hand on commit 7245757): 1 dB at 12.88 dBm out at ss_hot, 15.56 at tt, 14.58
at ss_cold, 16.34 at ff_hot and 17.14 at ff_cold, at bus amplitudes of 0.54 to 0.86 V; at that
step d0's least value is 0.50 V at ss_hot and 0.37 V at tt, and the drain's 0.76 and 0.53 V. The
240 um stage read 11.27 dBm at ss_hot in the same bench.

The earlier runs: the clean-clone run of commit 03d7e38, the driver of gain attempt 3 with 98 ohm
loads, exited 0 in 3601 s with P1dB 13.43 dBm and gain 2.84 dB at ss_hot, 16.47 dBm and 5.68 dB at
tt, idle current 19.31 mA; that of commit 3009185, the same stage with the constant-current
driver and 117 ohm loads, exited 0 in 3332 s with P1dB 13.33 dBm and gain 2.13 dB at ss_hot, 16.24
dBm and 5.97 dB at tt; that of commit 7245757 ended SIGNOFF FAIL on the planted fault
driver_load_long at the row's earlier 0.6 V. The run of commit 0489d1f, with the 240 um stage,
exited 0 in 1943 s with P1dB 12.97 dBm at ss_hot (p1db attempt 8).

Hand runs beyond the CI run (gain attempt 3 and its records): the standby mode, with its pin
pa_en, its bench and rows and a planted fault, is built and run at every corner on branch standby,
and first cuts of the drawn driver and comparator (DRC clean, matched, extracted) stand on
branches driver-layout-first-cut and comparator-layout-first-cut; none of the three is in this
CI run, and signoff/pending lists them. The driver's first cut predates p1db attempts 10 and 12: it
has 240 um slices, one coupling square a slice and the 98 ohm loads.

The power stage is drawn (layout/jiaseg_power_stage.tcl, doc/jiaseg_power_stage_layout.png). In the
same CI run, `signoff run signoff/jiaseg_power_stage.toml` found no DRC error and caught both planted
layout faults, and `make stage-lvs` matched the drawing with its schematic. The kit's KLayout deck
flags a diffusion under its latch-up rules LU.a and LU.b only when no well tie lies within 20 um of
any part of it, so `make stage-latchup` (layout/latchup.py, part of `make test`) reads the two rules
for every portion of a diffusion: with the substrate tap row above the cascodes, every portion of
N+ diffusion of the stage lies within 16.48 um of a substrate tie and its one P+ diffusion within
0.78 um of its well tie (`make stage-latchup` in the clean-clone CI run of commit 09d2ec2); the
planted fault substrate_taps_under_bus_only, without that row, leaves seven diffusions up to 25.35
um from a tie, and the stage's configuration requires that the check catch it, which it did in the
same CI run. Magic cannot extract the isolated p-wells, so `make extract` (layout/extract.py) adds
an isolbox on each to Magic's netlist of the stage and merges its parallel fingers, and signoff takes that as the stage's extracted
netlist, both in the stage's own configuration and in the macro's. signoff's own layout match still
cannot read the isolated p-wells (a 'tool:' row). Rows not met stand in signoff/pending with their
reason and best figure. The datasheet is doc/datasheet.md.

## Definitions

- Output power, and every dBm unless marked, is the fundamental at the 50 ohm load on rf_out.
- Input power is the available power of the 50 ohm source.
- Gain is the output power over that available power, the transducer gain from a 50 ohm source
  into the 50 ohm load, so it carries the input's mismatch: the driver's input is not matched, and
  a 50 ohm source sees about 11 - j47 ohm at tt (|S11| about -2.1 dB, the stability bench's port
  figures at 2.45 GHz; every corner in the datasheet). The small-signal gain is taken at -25 dBm.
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
| Driver | spice/jiaseg_driver.spice | four class-AB slices of 288 um with rppd loads (27.4 ohm together with the estimated wiring), always on, three 1.62 pF input coupling squares per slice, a threshold-tracking clamp on each slice gate, 16 pF output coupling |
| Power stage | spice/jiaseg_power_stage.spice | four segments of a 300 um common-source device and a 360 um cascode, series switch in an isolated p-well whose wells follow the RF, shunt switch, 1/16 sense replica, Rb, cascode-gate decoupling |
| Bias | spice/jiaseg_bias.spice | beta multiplier over rppd and rsil in series (flat over temperature) with start-up, monotonic current-steering 8-bit DAC, diode replica at 3/40 of the stage's current, a constant-transconductance reference for the driver with its own start-up, two rsil sense resistors |
| Comparator | spice/jiaseg_comparator.spice | clocked StrongARM, NOR latch, enable, output on vddd |
| Level shifter | spice/jiaseg_level_shifter.spice | vddd to vdd, cross-coupled with 16:1 pull-downs |
| Output match | spice/jiaseg_lmatch.spice | 4.7 nH coil with Q = 10 at 2.45 GHz (2.6 ohm DC, 1.13 kohm across), 15 pF DC block, 2 kohm bleed, supply decoupling |
| Top level | spice/jiaseg.spice | wires only |
| Trim logic | rtl/jiaseg_trim.sv | search, code mux, segment decode, trim_done, trim_fault |

The coil is a lumped element outside the drawn core. Its model carries the DC resistance of a
TopMetal2 spiral and the rest of its loss across it, and the stability bench also judges the
former series model.

The trim logic is placed and routed by the kit's stock OpenROAD flow (flow/config.mk, with the
tester's 2 MHz clock and I/O budgets in flow/jiaseg_trim.sdc), and its testbench runs on both the
RTL and the final netlist. In a work-tree run of the flow bench (`signoff sim signoff/jiaseg.toml
flow`, 2 cores, 80 s) every flow row was met: no routing, antenna, slew, capacitance or fanout
violation, worst setup slack 148.97 ns at the slow corner and worst hold slack 0.076 ns at the
fast corner. The hold figure is that of the comparator strobe (cmp_clk), the clock gated by busy,
which lies on the clock network and so is left alone by the flow's hold repair.
The bench does not run the kit's KLayout DRC deck. Run by hand on the same layout (`flow/run.sh
drc`), it reported 15 errors, every one a density or fill-coverage rule (Activ, GatPoly, Metal1 to
TopMetal2), which the block cannot meet without the chip's fill.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm source, AC-coupled inside |
| rf_out | output | RF | 50 ohm load, after the L-match |
| vdd_pa | supply | 2.3 to 2.7 V | power stage through the coil, cascode gates; one supply with vdd |
| vdd | supply | 2.3 to 2.7 V | driver, bias, comparator, level shifters; one supply with vdd_pa |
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
through benches/tester.inc, and the stepped source through benches/drive.inc. The rf, isolation,
stability and model benches trim first at 27 C and 2.5 V (vddd 1.2 V) in the corner's process and mismatch
sample (benches/trim_hold.ngs), then cut the logic off, hold its outputs from bench sources and
return to the corner's temperature and supplies, as the product is trimmed once and then used.
ngspice ignores a change of temperature inside a sourced script, so the two changes stand in each
deck's own control section. Each of these benches prints trim_temp_c and trim_vdd_v, read from the
circuit during the trim, and ends before any figure when the trim did not run within 0.5 C of
27 C. Each prints the quiescent-current error with the held code (iq_held_error_pct) and the
temperature of its later analyses (run_temp_c), and ends before any figure when that is not within
0.5 C of the corner's temperature read before the trim (benches/temp_return.ngs). Their RF part is a transient of its own; a drive step
is armed while the run is paused (benches/drive.ngs). The four-segment sweep
(benches/compression.ngs) jumps once to about 2 dB past compression at tt with 150 cycles, climbs
(2 dB under 0.55 dB of compression, 1 dB above) while short of 1.2 dB, and then falls, in 1 dB
steps of 240 cycles while more than 2 dB compressed and in 0.5 dB steps of 120 cycles below, until
under 0.8 dB. The back-off steps (benches/backoff.ngs) take 60 to 150 cycles by the size and sense
of the change. Each step is within 0.05 dB of settled at tt (settling bench), and a rise at ff_cold
is about 0.07 dB short (doc/failures.md). Python in jiaseg/
reduces the waveforms.

| Bench | What it runs | Figures |
|---|---|---|
| rf | trim at 27 C; AC gain at 2.45 GHz with the held code; small signal at -25 dBm, run alone at steps of up to 5 ps; four segments from past compression down in 0.5 dB steps; four and two segments in steps that bracket the output 9 dB under P1dB | ac_gain_db, gain_db, gain_ac_gap_db, p1db_dbm, p1db_input_dbm, de_p1db_pct, pae_p1db_pct, hd2_p1db_dbc, both back-off gains and PAEs, pae_ratio; the sweep's peak device voltages as information (sweep_*) |
| isolation | trim at 27 C; threshold sweep of a segment device; a small-signal step, then four, one and two segments at the maximum input power (max_input_dbm in benches/drive.inc), one settled step each | off_gate_margin_mv and the stress peaks over the three settings (driver_vgd_peak_v, driver_vgs_peak_v, switch_vgb_peak_v, cascode_vds_peak_v, segment_vdg_peak_v) with the gate bus's least value gbus_min_v, each also per setting, and the driver slice gate's low point and mean per setting; printed only when that drive compressed four segments by 1 dB or more |
| driver | the macro trimmed at 27 C, held at the corner with that code and four segments: the driver into the drawn stage, the match and 50 ohm; 40 cycles at -25 dBm, then 150 at the maximum input power | bus_peak_v (row driver_bus_swing), driver_gain_db (bus against the source's available voltage), chain_gain_db, driver_drain_mean_v, driver_current_ma (all of vdd), held_code, run_temp_c, run_vdd_v |
| driver_bias | operating points of the bias block at code 128 and the driver with no signal, at the corner's supply and at 2.3 and 2.7 V, with a replica slice at the driver's operating point and an ac source on its gate | gm_r (row driver_gm_hold: the slice's gm times a replica of its rppd load), slice_gm_ms, slice_ma, driver_ma, the reference's currents ref_ua, deg_ua and inj_ua, vdrv_v, dout_v, load_ohm, each also with _2p3 and _2p7 |
| trim | trim at the corner; trimmed code held; code 128 held | iq_error_pct, iq_untrimmed_error_pct, idd_ma |
| dac | every code at 2.3 V, bias block alone | falling_steps |
| trimsplit | the trim error taken apart at held codes (doc/trim_budget.md) | iq_cross_error_pct and its parts |
| stability | trim at 27 C; S-parameters from 0.1 to 10 GHz with four, two and one segments and in trim mode, each with the coil's model and the former series model | mu_min, the lesser of the two models, with its frequency and setting; at 2.45 GHz with the coil's model, read between the sweep's points by a cubic in log-frequency, in each setting: zin_re_ohm, zin_im_ohm, s11_db, s21_db, s22_db |
| startup | 100 us ramp of every supply at code 128 with the tester clock low, counted from 90% of every supply | settle_us; start_v and start_over_degeneration_mv, the start-up node after settling |
| stage | the drawn power stage alone, extracted, its bus driven through the driver's 27.4 ohm and 16 pF, its drain loaded by the match and 50 ohm; the same sweep, then one and two segments at full drive (signoff/jiaseg_power_stage.toml) | off_gate_margin_mv |
| logic | self-checking testbench and reset check in Icarus Verilog | failures, unknown_outputs |
| flow | the trim logic through the stock OpenROAD flow (flow/run.sh) at the slow and fast library corners with a 5% derate; the same testbench on the final netlist with the kit's cell models | violations, setup_slack_ns, hold_slack_ns, gate_level_failures |
| model | trim at 27 C and the four-segment sweep of the macro with the held code; the driver loaded by the four-segment stage, and the stage and match behind the driver's 27.4 ohm and 16 pF, both biased by the bias block at that code and run beside the macro's sweep once its trim has written the code; the fit of the Verilog-A envelope model; the compiled model over input amplitude | model_p1db_dbm, transistor_p1db_dbm, p1db_error_db, fit_error_db, held_code |
| stage_compression | record bench, by hand at ss_hot and tt (make stage-compression): the four-segment stage and match from an ideal gate-bus source at the DC level that gives 11 mA, rising amplitudes of 100 cycles | stage_gain_db, stage_p1db_dbm, and at that step the bus amplitude and the least drain and d0 voltages; every step's output, compression, least drain and d0 voltages and stage current |
| rf_reference | record bench, by hand at ss_hot (make rf-reference): the rf bench at reltol 1e-4, trtol 1, half the time steps and falls of 400 cycles (reference_run=1 in benches/drive.inc); not run since commit 8737295 | as the rf bench |
| settling | record bench, by hand at tt (make settling): the driver bench's chain at code 128 after a jump from -25 to 11 dBm and a fall to 10.5 dBm, held 1200 and 600 cycles | jump_settle_cycles, fall_settle_cycles (cycles until the output stays within 0.05 dB) and the settled outputs |

## Sign-off

`signoff` is the sign-off tool this project needs; it is installed on the machine and is not part of
the repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

```
make        # installs the Python packages, builds the logic, runs the rf bench at tt and prints its figures;
            # exits 0 when every row of the bench got a figure, naming the rows that miss
make test   # installs, builds, runs make stage-lvs, make stage-latchup, pytest and `signoff run` on every
            # configuration in signoff/, side by side, the stage's at a lower priority, and prints their
            # logs when both have ended
make flow   # the trim logic through the OpenROAD flow into build/flow, its figures and the gate-level testbench
make stage-compression, make rf-reference, make curves, make iq-temp, make settling
            # record benches, by hand, into build/record
```

CI runs `bash .ci/run`, which installs what it needs and calls `make test`.

Run times: the clean-clone run of commit 09d2ec2 took 2032 s (34 minutes, exit 0) on 8 cores,
against the 30 minute aim, with nothing else running: 1582 s for the macro's spec rows and 386 s
for its four planted faults; the stage's configuration, beside it at a lower priority, had ended
before (its two planted faults 80 s). Read from that run's folders (first to last file time of
each corner's folder), the longest bench, rf, took 505 to 605 s over the corners, against the 6
minute budget; the model bench 450 to 502 s (its macro run beside its two block runs), the
isolation bench 284 to 386 s, the driver bench 150 to 181 s, the trim bench 56 to 110 s a sample,
the stability bench 69 to 90 s and the startup bench 19 to 31 s. The run of commit 84285b6 took
2013 s with the curves record run and rf runs at the crossings beside it (load average up to 15). The trapezoidal steps that
took effect in commit 8737295 need fewer points than the gear steps before them: the run of commit
8737295 took 2277 s, and that of commit a516d2e, with the old integration, 4522 s (spec rows 3574
s, faults 868 s) with the curves record run and an rf run beside it. Not met: the 30 minute aim for the whole run and the 6 minute budget for the rf,
isolation and model benches.

The specification's rows are run in the order of its locked table, so the model bench starts only
after the 51 trim runs (at about 1000 to 1060 s in the run of d69d43a), and its last run ends the spec rows. These changes
took the run from 2606 s (commit 467f038) to 1757 s. The model bench starts its driver and stage
runs as soon as the macro's trim has written the code and runs them beside the macro's sweep at a
lower priority, and they no longer take the steps at -2 and -8 dBm. The sweep climbs by 2 dB while
the compression is under 0.55 dB and stops falling under 0.8 dB, which takes two steps off the
ff_cold sweep and one off ss_cold. The planted fault driver_load_long is caught by the driver
bench's row driver_bus_swing, about a minute a corner, in place of the rf bench at tt. The startup
bench holds the tester clock low in mission mode, as in the field, which took its run from 88 s to
23 s, so its planted fault no longer sets the faults' time. `make test` runs the two configurations
side by side. Not met: the 6 minute budget for the rf, isolation and model benches. Each of them trims
first and then runs settled RF steps of the whole macro, about 420 to 840 cycles at some 0.4 to
0.6 s a cycle, and the steps are as short as the settling bench allows (144 cycles after a jump and
56 after a 0.5 dB fall in its record run at tt on commit 7774dd8, against the sweep's 150 and 60).
The runs of commits cd640f3, a2142a3 and 0c18c56 took 2495 s, 2649 s and 2873 s. A trim transient
with ngspice's usual truncation tolerance took half the points but did not finish in two of ten
samples (doc/failures.md), ngspice's KLU solver in place of its default Sparse 1.3 made a nominal
trim run at tt 6% faster (46 s against 49 s, hand runs on a copy of commit 467f038), and neither a
largest step of 100 ns in the startup bench nor slower logic and clock edges in the trim bench
(300 ps and 1 ns) shortened those runs (hand runs on commits 874d0dd and 7774dd8); none of them is
in the benches.

## Packages

The measurement code uses numpy, scipy and scikit-rf from PyPI, installed by the Makefile into a
virtual environment under build/. The logic runs in the benches through ngspice's d_cosim with a
Verilator model built by ngspice's vlnggen script; its testbench runs in Icarus Verilog. d_cosim
can drop the first change of an output, so the co-simulation shell takes every output high and low
twice during reset, and each trim transient stops its bench when an output's node misses a level
(engineering note on the trim's reproducibility). The flow
bench uses Yosys (with read_slang) and OpenROAD through the OpenROAD flow scripts at $FLOW_HOME,
and the kit's cell models under $PDK_ROOT.
