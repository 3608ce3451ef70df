# p1db, attempt 7: a 30 ohm driver pull-up with its slice gates clamped

What changed: the driver's pull-up is 30 ohm (four 120 ohm rppd, w=20u l=8.9u) in place of 40 ohm,
and its output coupling 16 pF (w=l=104u) in place of 10 pF. Each slice gate has an NMOS clamp
(80/0.45 um) from vss, its gate on a node vcl that a 120/0.45 um diode holds at a small fraction of
its threshold current (a 0.5/100 um PMOS from vdd, 0.15 to 0.4 uA, and 4 pF), so a clamp starts to
conduct when its gate falls about 0.15 V below ground at any corner. The datasheet's maximum input
power, at which the isolation bench holds every stress row, rose from 11 to 13 dBm with the
compression drive. The design review's budget put the point where the driver stops limiting near 29
to 31 ohm; 25 ohm (attempt 6) had broken the driver's gate-drain row at ff_hot.

Runs: `signoff sim signoff/jiaseg.toml BENCH --corner CORNER --out build/runs/NAME -j 1`, at the
lowest priority beside other runs, on commit 0c18c56 with the driver changed (later commit
f8d77e4, whose changes are documents only), extracted power stage. rf at all five corners;
isolation at all five with 13 dBm (at ff_hot twice, before and after the gate's low point and mean
were added to its prints, with equal figures); stability at ss_hot and tt; trim and model at tt;
the stage's own bench (signoff/jiaseg_power_stage.toml) at tt and ff_hot with its bus driven
through 30 ohm and 16 pF. One copy without the clamps (30 ohm and 16 pF alone) ran rf and
isolation at ss_hot, and one with the planted fault driver_load_long applied ran rf at tt. Each
run folder holds the netlist it simulated (cells.spice).

| Corner | P1dB (dBm) | Gain (dB) | 1 dB compression drive (dBm) | Driver gate-drain (V) | Switch gate-bulk (V) | Cascode drain-source (V) | Segment drain-gate (V) | Gate bus least (V) | Off-gate margin (mV) | iq_held error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 13.03 | 2.75 | 11.27 | 2.20 | 1.84 | 2.11 | 1.24 | 0.095 | 523.5 | 1.84 |
| ff_hot | 15.86 | 4.65 | 12.21 | 2.64 | 2.48 | 2.45 | 2.12 | -0.271 | 366.6 | 2.24 |
| tt | 15.91 | 6.63 | 10.27 | 2.33 | 2.20 | 2.54 | 1.66 | -0.049 | 517.6 | 0.13 |
| ff_cold | 17.33 | 9.92 | 8.40 | 2.50 | 2.53 | 2.90 | 2.12 | -0.223 | 490.0 | 2.13 |
| ss_cold | 15.34 | 8.25 | 8.09 | 2.23 | 1.87 | 2.55 | 1.19 | 0.166 | 646.4 | 2.38 |

The stress columns are the isolation bench's peaks over four, one and two segments at 13 dBm, each
limit 3.0 V; the worst setting is one segment in every column but the cascode's (four segments).
The same drive compressed four segments by 2.49 dB at ss_hot, 1.59 dB at ff_hot, 3.52 dB at tt and
4.95 dB at ff_cold and 5.51 dB at ss_cold. mu: 1.0213 at ss_hot and 1.0265 at tt (stability bench). Idle current at tt:
18.98 mA against 20 (trim bench), with the ten tt samples' trimmed error at most 3.64%. At 12 dBm
the isolation bench compressed four segments at ff_hot by only 0.73 dB and printed no figure
there (doc/failures.md), so the maximum input power is 13 dBm. The model's P1dB error at tt is
0.28 dB against 0.7 (model bench); the stage's own off-gate margin is 533.8 mV at tt and 374.8 mV
at ff_hot (stage bench). With the planted fault driver_load_long (100 ohm of pull-up) function_tt
reads 12.11 dBm at tt, so the fault is still caught.

The same figures with the 40 ohm driver, from the clean-clone CI run of commit 0c18c56: P1dB 11.99
dBm at ss_hot, 14.70 at ff_hot, 14.95 at tt and 16.46 at ff_cold; gain 3.60, 5.45, 7.39 and 10.63
dB; driver gate-drain at most 2.73 V at 11 dBm.

The clamps at ss_hot, 13 dBm, with and without them (isolation bench, slice 0, one segment):

| Item | Clamped | Not clamped |
|---|---|---|
| Slice gate's low point | -0.43 V | -0.95 V |
| Slice gate's mean | 1.12 V | 0.82 V |
| Driver gate-drain peak | 2.20 V | 2.74 V |
| Four-segment compression at 13 dBm | 2.49 dB | 2.81 dB |
| P1dB, rf bench | 13.03 dBm | 12.79 dBm |
| Small-signal gain, rf bench | 2.75 dB | 3.14 dB |

Result: p1db is met at ss_hot, 13.03 dBm against 13, by 0.03 dB, and every row met before stays
met at the corners run: the stress rows at the higher maximum input power with 0.10 V left at the
cascode at ff_cold, the off-gate margin, mu, the idle current and iq_held. The change is kept,
and the clean-clone CI run after it gives the figures at all five corners (README).

## Analysis

- The driver no longer runs out first at ss_hot. With 30 ohm the pull-up drops about 0.9 V at
  the driver's full-drive current in place of 1.2 V (estimated with attempt 6's budget of about
  30 mA), and the drain has the swing the stage needs
  for its own 1 dB point. The chain's P1dB now sits within a few tenths of a dB of the stage's own
  limit at 2.3 V, about 13.2 dBm (the hand run of attempt 3, series coil).
- The clamp works as the review expected, and more. It holds the gate's low point at -0.43 V
  where the gate would swing to -0.95 V, which removes 0.54 V of gate-drain stress at ss_hot and
  keeps ff_hot at 2.64 V at 13 dBm; at ff_hot 25 ohm without a clamp had read 3.18 V at a lower
  drive (attempt 6). The returned charge lifts the gate's mean by 0.30 V, so the slices conduct
  more in the part of the cycle where they are on; that adds 0.24 dB of P1dB at ss_hot, and
  without it the row would miss by 0.21 dB. The clamps cost 0.39 dB of small-signal gain at
  ss_hot, which we take to be their drain capacitance on the gate (not run apart).
- The margin at ss_hot is 0.03 dB. What limits it is the stage's drain swing at 2.3 V, not the
  driver, and any later change that costs driver headroom or adds loss at the drain (the driver
  drawn, with its wires) can take it below 13 again. The row is met, not with room.
- Costs: the lower pull-up and the clamps' capacitance take 0.85 dB of gain at ss_hot and 0.76
  dB at tt; the higher compression drive raised the maximum input power by 2 dB; the PAE ratio,
  already out of reach in the lock, fell from 0.66 to 0.51 at tt and from -0.11 to -0.59 at
  ss_hot, since two segments need the larger bus swing from a driver with less gain; drain
  efficiency at P1dB rose from 13.57% to 13.89% at ss_hot and from 19.60% to 19.92% at tt.

## After the record

The clamps' reference was later fed 0.6 to 1.5 uA into a 480 um diode in place of 0.15 to 0.4 uA
into 120 um, because the first bias left one operating point unconverged at a crossing
(doc/failures.md). Hand runs on a copy of that change read P1dB 13.03 dBm (13.0260 against
13.0257) and gain 2.75 dB at ss_hot, and at ff_hot the driver gate-drain 2.64 V, the off-gate
margin 366.6 mV and the slice gate's low point -0.43 V at 13 dBm. The clean-clone CI run of commit 467f038
(README) holds the figures of the kept design: P1dB 13.03 dBm at ss_hot, every stress row met at
13 dBm, worst the cascode's 2.90 V at ff_cold.
