# Crossings of the corners

The locked corners pair slow process with low supply and fast process with high supply, with the
passives' corner following the transistors'. The crossings below were run once by hand, outside
CI, on the shortest bench of each block: `signoff sim signoff/crossings/jiaseg_crossings.toml dac trim
stability startup --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0`, on commit 7feb1de (the
flattened bias reference, the trim at 27 C in fact, the primed co-simulation). This configuration
has no layout keys, so the power stage is its schematic with wire estimates here. Slow process at
-40 C and 2.3 V is the locked ss_cold and was not repeated.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ff_hot_low | ff, 2.3 V, 105 C, bcs |
| ss_hot_bcs | ss, 2.3 V, 105 C, bcs |
| ff_cold_wcs | ff, 2.7 V, -40 C, wcs |

| Figure (bench) | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Limit |
|---|---|---|---|---|
| DAC falling steps at 2.3 V, -40 and 105 C (dac) | 0 | 0 | 0 | 0 |
| Smallest bit-mirror source-drain voltage (dac) | 0.99 V | 0.84 V | 1.35 V | |
| Trim code at the crossing (trim) | 78 | 77 | 180 | 0 to 255 |
| Quiescent-current error after the trim (trim) | 0.22% | 0.07% | 0.09% | 10% |
| No-signal supply current (trim) | 20.6 mA | 21.0 mA | 17.5 mA | 20 mA, at tt only |
| Trim code at 27 C and 2.5 V (stability) | 80 | 78 | 177 | 0 to 255 |
| Quiescent-current error with the 27 C code at the crossing (stability) | 0.91% | 0.51% | 1.10% | 10% (own row iq_held) |
| Least mu, 0.1 to 10 GHz (stability) | 1.095 | 1.095 | 1.104 | 1 |
| Frequency and setting of the least mu | 0.1 GHz, trim mode | 0.1 GHz, trim mode | 0.1 GHz, trim mode | |
| Least mu, the lesser of the two coil models, 30 ohm driver with its clamps (stability, rerun) | 1.063 | 1.063 | 1.060 | 1 |
| Frequency and setting of that least mu | 0.1 GHz, two segments | 0.1 GHz, two segments | 0.1 GHz, two segments | |
| Start-up settling after 90% of the supplies (startup) | 9.52 us | 9.58 us | 9.44 us | 20 us |

Every block works at the three crossings and no row of the specification misses there. Every trim
printed logic_nodes_reached = 24, and every trim at 27 C printed trim_temp_c = 27. The resistor
corner moves the codes by about a factor of two (ss_hot_bcs trims to 77 against 172 at the locked
ss_hot with wcs passives), because I0 follows the degeneration resistance, and both ends stay well
inside the range. The no-signal supply current passes 20 mA at 105 C with 2.3 V and bcs passives in
both process corners, where the specification sets no limit. The rf bench was not run at the
crossings.

The stability bench was run again at the three crossings after p1db attempt 7, on a work tree at
commit a2142a3 with the present driver, and then with the clamps' bias of commit 467f038
(`signoff sim signoff/crossings/jiaseg_crossings.toml stability --corner ... --samples 0`). It
now judges the lesser mu of the coil's two models, which is why the least mu moved from trim mode
to two segments. With the clamps' first bias (0.15 to 0.4 uA into vcl) the operating point of the
one-segment setting failed at ff_hot_low ('Transient op failed, timestep too small'), so that
setting's S-parameters were taken at no valid operating point; the 40 ohm driver and the 30 ohm
driver without clamps converged there, both with mu 1.063. With 0.6 to 1.5 uA into vcl and a four
times wider diode every setting converged at all three crossings, with the trim codes 80, 78 and
177 and held-code errors 0.93%, 0.53% and 1.07% (doc/failures.md).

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
and keep vddd with vdd as the locked corners do. This configuration has no layout keys, so the
power stage is its schematic with wire estimates.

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
