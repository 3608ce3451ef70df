# Crossings of the corners

The locked corners pair slow process with low supply and fast process with high supply, with the
passives' corner following the transistors'. The crossings below were run once by hand, outside CI, on commit 84285b6 (p1db attempt 12):
`signoff sim signoff/crossings/jiaseg_crossings.toml BENCH --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs
--samples 0 --out DIR` for the trim, stability and startup benches, and the rf bench with `--corner
NAME --out DIR -j 1` at each crossing, beside a CI run. The dac bench ran on commit a516d2e; p1db
attempts 10 and 12 changed the driver and its reference, not the DAC. The configuration takes the
power stage's layout keys, so every bench that holds the stage simulates its extraction. It holds
the row p1db_ss_hot_bcs, which the rf bench meets there (13.32 dBm against 13 dBm), and the row
gain_agreement, which it meets at all three (0.008 dB at each). Slow process at -40 C and 2.3 V is
the locked ss_cold and was not repeated.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ff_hot_low | ff, 2.3 V, 105 C, bcs |
| ss_hot_bcs | ss, 2.3 V, 105 C, bcs |
| ff_cold_wcs | ff, 2.7 V, -40 C, wcs |

| Figure (bench) | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Limit |
|---|---|---|---|---|
| DAC falling steps at 2.3 V, -40 and 105 C (dac, commit a516d2e) | 0 | 0 | 0 | 0 |
| Smallest bit-mirror source-drain voltage (dac, commit a516d2e) | 0.99 V | 0.85 V | 1.35 V | |
| Trim code at the crossing (trim) | 75 | 74 | 174 | 0 to 255 |
| Quiescent-current error after the trim (trim) | 0.21% | 0.36% | 0.00% | 10% |
| No-signal supply current, vdd_pa and vdd (trim) | 20.6 mA | 20.5 mA | 14.8 mA | 20 mA, at tt only |
| Trim code at 27 C and 2.5 V (stability) | 76 | 76 | 171 | 0 to 255 |
| Quiescent-current error with the 27 C code at the crossing (stability) | 0.37% | 0.81% | 1.06% | 10% (own row iq_held) |
| Least mu, 0.1 to 10 GHz, the lesser of the two coil models (stability) | 1.025 | 1.026 | 1.023 | 1 |
| Frequency and setting of the least mu | 10 GHz, one segment | 10 GHz, one segment | 10 GHz, one segment | |
| Start-up settling after 90% of the supplies (startup) | 9.47 us | 9.56 us | 9.42 us | 20 us |
| Four-segment small-signal gain (rf) | 3.67 dB | 2.77 dB | 5.91 dB | |
| Four-segment P1dB (rf) | 14.20 dBm | 13.32 dBm | 17.90 dBm | 13 dBm |
| Drive at P1dB (rf) | 11.53 dBm | 11.55 dBm | 12.99 dBm | at most 14 dBm |

Every trim printed logic_nodes_reached = 24, and every trim at 27 C printed trim_temp_c = 27. The
resistor corner moves the codes by about a factor of two (at 27 C and 2.5 V, ss_hot_bcs trims to
76 against 168 at the locked ss_hot with wcs passives), because I0 follows the degeneration
resistance, and both ends stay well inside the range. The no-signal supply current passes 20 mA at 105 C with 2.3 V and bcs
passives in both process corners, where the specification sets no limit.

Before p1db attempt 12, on commit 8737295, the rf bench read P1dB 12.97, 14.02 and 18.07 dBm at
ss_hot_bcs, ff_hot_low and ff_cold_wcs. With the gear integration that ran before that commit
(doc/failures.md), it read 13.18, 14.14 and 18.08 dBm on commit a516d2e. On commit d3cea70, before p1db
attempt 10, it read 12.84 dBm at ss_hot_bcs and 14.06 dBm at ff_hot_low (doc/failures.md). The crossing's
low-resistance passives had raised the driver's current 36% over ss_hot, where the slices expand
less. The earlier runs of this table, on commit 7feb1de, had left the rf bench out. The crossing
runs of the other benches on that commit, and those of the stability bench on commits a2142a3 and
467f038 that moved the least mu to two segments, are in the history of this file.

## Held code at skewed process, split resistors and split supplies

The product trims its bias code once, at 27 C and 2.5 V, and holds it. The own row iq_held asks
the four-segment quiescent current with that code within 10% of 11 mA at every corner. We ran it
at three crossings that the corners above leave out:

- The kit's skewed transistors: mos_sf (slow n, fast p) and mos_fs, sections of both
  cornerMOShv.lib and cornerMOSlv.lib. signoff's process key takes sf and fs and loads these
  sections from both files, so no deck of our own was needed.
- rsil and rppd at opposite ends. The kit's res corner moves rppd, rsil and rhigh together, as the
  sheet resistances of res_bcs and res_wcs in cornerRES.lib. Our two corners take res = bcs or wcs
  and set rsh_rsil to the other end as a corner parameter. ngspice keeps the last .param, which a
  probe with one resistor of each kind confirmed: rsil followed the parameter and rppd its section.
- vdd and vdd_pa apart, 2.3 V and 2.7 V both ways, at tt.

The bench iq_cross (benches/iq_cross.sp) trims at 27 C and 2.5 V in the corner's process and
passives, holds the code in mission mode, sets vdd_pa to the corner's parameter and takes the
operating point at -40 C and at 105 C. Each point prints the temperature read from the bench
resistor and both supplies read at their nodes. At a corner with split supplies it then steps
vdd_pa away from vdd, 50 mV at a time to 0.8 V, at both temperatures. The corners
(signoff/crossings/jiaseg_crossings.toml) start at 27 C, keep typical capacitors and bipolars,
and keep vddd with vdd as the locked corners do. The configuration had no layout keys when these
rows were run, so the power stage was its schematic with wire estimates. They were not rerun after
gain attempt 3 and p1db attempt 10, which changed the driver and its reference but neither the
stage, its bias nor the DAC; the bench reads the stage's vdd_pa current with no signal.

Each row is one run of `signoff sim signoff/crossings/jiaseg_crossings.toml iq_cross --corner NAME
--samples 0 --out build/crossings_runs/NAME -j 1`, with NAME the row's corner, on commit a2ec776
plus the work tree (the bench and the corners, not yet committed). The bench prints the error as
a magnitude; the sign here follows the held current it prints beside it.

| Corner (NAME) | Process | Resistors, ohm/sq | vdd, vdd_pa | Code | Error at -40 C | Error at 105 C |
|---|---|---|---|---|---|---|
| sf_held | sf | typical | 2.5 V, 2.5 V | 123 | +1.54% (11.17 mA) | +1.90% (11.21 mA) |
| fs_held | fs | typical | 2.5 V, 2.5 V | 124 | +2.14% (11.24 mA) | +1.65% (11.18 mA) |
| rsil_high_rppd_low | tt | rsil 7.98, rppd 234 | 2.5 V, 2.5 V | 134 | +4.05% (11.45 mA) | -0.15% (10.98 mA) |
| rsil_low_rppd_high | tt | rsil 6.02, rppd 286 | 2.5 V, 2.5 V | 113 | -0.63% (10.93 mA) | +3.69% (11.41 mA) |
| vdd_low_pa_high | tt | typical | 2.3 V, 2.7 V | 124 | +8.82% (11.97 mA) | +6.50% (11.72 mA) |
| vdd_high_pa_low | tt | typical | 2.7 V, 2.3 V | 124 | -5.17% (10.43 mA) | -2.81% (10.69 mA) |

Every trim printed logic_nodes_reached = 24, trim_temp_c = 27 and trim_vdd_v = 2.5, with done set
and no fault. Every held point read -40 C or 105 C at the bench resistor and the corner's supplies
at the nodes. No operating point fell back to a transient one.

| vdd held at | vdd_pa | 10% crossed at -40 C | 10% crossed at 105 C |
|---|---|---|---|
| 2.3 V | above vdd | 0.47 V apart (+9.66% at 0.45 V, +10.50% at 0.50 V) | 0.69 V apart (+9.56% at 0.65 V, +10.16% at 0.70 V) |
| 2.7 V | below vdd | 0.70 V apart (-9.92% at 0.70 V, -10.72% at 0.75 V) | not within 0.8 V (-7.81% at 0.80 V) |

No case misses 10%. The closest is vdd at 2.3 V with vdd_pa at 2.7 V and -40 C, at +8.8%, which
leaves 1.2 points.

- The skewed corners move the code by one step at most (123 and 124, against 124 at tt), and the
  held current stays within 2.2% of target.
- Splitting the resistors moves the code by about ten steps and tilts the held current over
  temperature, since the rppd to rsil ratio sets the reference's temperature coefficient. A high
  rsil share reads high at -40 C (+4.0%), a high rppd share reads high at 105 C (+3.7%).
- With split supplies the two supply terms add instead of cancelling. A lower vdd raises I0
  through the start-up's return current, and a higher vdd_pa raises the stage's current through
  its cascode; the sweep gives about 1.6 to 1.7% for each 0.1 V of vdd_pa at -40 C. -40 C is the
  worse temperature in both directions.
- At tt the held current therefore tolerates vdd_pa about 0.47 V above vdd and about 0.70 V below
  it (estimated: interpolated between the sweep's 50 mV steps at -40 C, with vdd at the end of
  its range). The supplies' range allows at most 0.4 V between them, so every split within the
  range holds at tt. The sweep's points beyond the range serve only this estimate.
- A split combined with a resistor or process corner was not run. The resistor split alone adds
  +4.0% at -40 C in the direction of the +8.8% above, so that combination could pass 10%.
