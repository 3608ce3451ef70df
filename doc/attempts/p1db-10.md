# P1dB, attempt 10: the driver's overdrive at the low rppd corner

The crossing ss_hot_bcs (ss, 2.3 V, 105 C, every passive at bcs) missed the specification's 13 dBm:
the rf bench read 12.84 dBm with a four-segment gain of 2.82 dB, against 13.43 dBm and 2.84 dB at the
locked ss_hot, where the passives sit at wcs (commit d3cea70, row p1db_ss_hot_bcs of the crossings
configuration).

## Cause

The driver's constant-transconductance reference sets a slice's gm near 1/R of an rppd, so that gm
times the rppd load holds. At bcs the loads are 18% lower than at wcs, and the loop raised the
slice current from 1.89 to 2.56 mA at 105 C and 2.3 V to hold the gain (driver_bias bench). The
slices then sit at a higher overdrive, where they expand less before their gate clamps take over.
A bench that splits the chain at the gate bus (hand runs at both corners, steps of 150 cycles)
showed it: from 0 to 9 dBm in, the driver's gain rose 1.06 dB at ss_hot and 0.42 dB at ss_hot_bcs,
while the stage's fell about 0.8 to 1.0 dB at both, and the stage alone from an ideal bus source
compressed 1 dB at 12.88 and 12.90 dBm out (stage_compression bench). The chain at ss_hot_bcs was
0.68 dB compressed already at 10.2 dBm in.

## What changed

- The loop resistor xrdeg is 10.5 um long instead of 9 um, and the slices' loads 8 um instead of
  7.25 um (107 ohm each, 27.4 ohm with the wiring), so gm is lower and gm times load about the
  same. The slice current falls by about 15% at every corner (2.14 mA at ss_hot_bcs).
- The injector xpinj is 3.5 um long instead of 2.5 um. With the longer xrdeg the cold corners'
  gm came nearest the floor of the row driver_gm_hold, and a weaker injector lifts them most.
- Each slice has two 1.35 pF coupling squares instead of one. The gate then takes more of the
  source's swing, which gives back the chain gain that the lower gm costs, and moves no P1dB.
- The stage and model benches drive the bus through 27.4 ohm, the driver's new output resistance.

## Runs

Hand runs of the rf bench with the extracted stage (`signoff sim` with the crossings' corners and
the locked ones), one core each.

| Design | Gain ss_hot (dB) | P1dB ss_hot (dBm) | Gain ss_hot_bcs (dB) | P1dB ss_hot_bcs (dBm) |
|---|---|---|---|---|
| commit d3cea70 | 2.84 | 13.43 | 2.82 | 12.84 |
| xrdeg 10 um | | | 2.24 | 13.31 |
| xrdeg 11 um | | | 1.69 | 13.51 |
| slices 300 um, xrdeg 11.25 um | 1.95 | 13.64 | 1.98 | 13.44 |
| the same, coupling scaled to 1.69 pF | 2.09 | 13.64 | 2.15 | 13.44 |
| slices 360 um, xrdeg 13.5 um, coupling 2.0 pF | 1.30 | 13.71 | 1.44 | 13.64 |
| two coupling squares | 3.21 | 13.44 | 3.27 | 12.87 |
| two squares, xrdeg 10 um | 2.58 | 13.58 | 2.69 | 13.31 |
| two squares, gate feed 2.5 kohm, xrdeg 9.8 um | 2.61 | 13.55 | 2.68 | 13.22 |
| three squares, gate feed 1.7 kohm, xrdeg 10 um | 2.49 | 13.58 | 2.57 | 13.28 |
| two squares, gate feed 2.5 kohm, loads 8 um, xrdeg 10 um | 2.76 | 13.41 | 2.89 | 13.11 |
| two squares, loads 8.75 um, xrdeg 10.5 um | 2.79 | 13.28 | 3.01 | 13.10 |
| two squares, loads 8.4 um, xrdeg 10.25 um | 2.84 | 13.35 | 3.02 | 13.12 |
| two squares, loads 8.4 um, xrdeg 11 um, xpinj 3.5 um | 2.71 | 13.37 | 2.83 | 13.20 |
| two squares, loads 8 um, xrdeg 10.5 um, xpinj 3.5 um (kept) | 2.84 | 13.42 | 2.93 | 13.18 |

The driver_bias bench (gm times load, each slice's idle current) on the kept design: 1.50 and
1.55 mA at tt, 1.39 and 1.60 mA at ss_hot, 1.42 and 1.01 mA at ss_cold, 1.50 and 2.34 mA at ff_hot,
1.57 and 1.52 mA at ff_cold, and 1.36 and 2.14 mA at ss_hot_bcs. The runs with a lower gm and the
7.25 um loads put gm times load at ss_cold as low as 1.25, under the row's 1.32 (xrdeg 9.8 um).

Runs of the driver_bias bench alone, on hand-edited copies, that were not taken further:

- Without xpinj the current at bcs rose 30% over wcs at ss and 105 C instead of 36%, but gm times
  load reached 1.99 at ff_cold.
- An rppd of about 130 kohm from vdd in place of xpinj put gm times load at 1.63 at ff_cold, and
  the driver's current rose 13% from 2.3 to 2.7 V at tt.
- rsil in series with xrdeg, for a resistor that rises faster with temperature, took 8% of the
  current off ss_hot and 6% off ss_hot_bcs, so it cost ss_hot's gain first.
- A fixed current into the reference's diode, from an ideal source in a copy, stood for a copy of
  the trimmed replica current, the one current on the die that no resistor corner moves. 8 uA with
  xrdeg 11 um held every corner inside the row and cut the current at ss_hot_bcs 10% against 5% at
  ss_hot. It was not built, because it would tie the driver's bias to V_G in every mode and would
  start the loop without its kick.

Kept design at the other benches, hand runs on the same work tree: least mu 1.0231 at ss_hot and
1.0246 at tt (10 GHz, one segment), and 11.2 - j41.5 ohm at the input at tt (11.0 - j46.6 before);
the driver bench's bus swing at 14 dBm 0.683 V at ss_cold, 0.706 V at ss_hot and 0.752 V at tt
(at least 0.65 V); the isolation bench's stress peaks at 14 dBm 2.75 V driver gate-source at
ss_cold, 2.61 V driver gate-drain at ff_hot and ss_cold, 2.71 V cascode drain-source at ff_cold and
371 mV of off-gate margin at ff_hot. The settling bench at tt read 150 cycles after the jump and 62
after a 0.5 dB fall (138 and 66 on commit d3cea70); the rf bench holds 150 and 120.

## Analysis

- At one process and temperature the loop's current goes about as R to the power -1.5, so a
  resistor corner 22% apart moves the current 36%. Every resistor of the kit moves at least as far
  as rppd, so no choice of resistor makes the loop follow the loads less.
- What is left is to run the driver at a lower gm everywhere and to buy the gain back without a
  current. Longer loads keep gm times load, and the two coupling squares give the input 0.37 to
  0.45 dB that costs no P1dB. The cold corners bound how far gm can fall (driver_gm_hold), and
  ss_hot's gain bounds how far the loads and xrdeg can trade (gain_four).
- The crossing gains 0.34 dB of P1dB, and ss_hot keeps its gain and P1dB. The clean-clone CI run
  named in the README holds the figures at the locked corners.

## Since

Every run above took the RF transients with gear integration at steps of up to 15 ps, because the
option for trapezoidal steps stood in a sourced script, where ngspice ignores it (doc/failures.md).
With the integration corrected, the kept design reads P1dB 12.97 dBm and gain 3.22 dB at
ss_hot_bcs and 13.33 dBm and 3.13 dB at ss_hot (commit 8737295), so this attempt misses the
crossing by 0.03 dB; attempts 11 and 12 follow.
