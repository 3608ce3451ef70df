# P1dB, attempt 12: wider driver slices at the same gm

The crossing ss_hot_bcs (ss, 2.3 V, 105 C, every passive at bcs) reads P1dB 12.97 dBm against the
specification's 13 dBm on commit 8737295 (attempts 10 and 11). Attempt 11 showed that at fixed
slices the loads and the reference resistor xrdeg only trade gm times load, which the row
driver_gm_hold bounds, against the slices' overdrive. This attempt lowers the overdrive at the same
gm: wider slices at a lower current.

## What changed

- Each slice is 288 um wide (48 fingers) instead of 240 um, 24 times the reference's diode xndrive
  instead of 20 times. The loop sets xndrive's gm; the slice copies it 24-fold.
- xrdeg is 12.6 um long instead of 10.5 um, 1.2 times, so that the slice's gm, and gm times load,
  stay about where they were: the reference's current falls as about the square of 1/R, and the
  slice's current with it, by about 10% at every corner (driver_bias bench).
- Each slice has three coupling squares of 1.62 pF (32.9 um) instead of two of 1.35 pF, scaled with
  the wider gate, to give back part of the gain that the wider slices cost.
- The driver_bias bench's replica slice follows the slices. The loads stay 8 um.

## Runs

Hand runs on work trees of commit 8737295 with the changes, `signoff sim` of the rf bench in a
configuration that takes the locked corners and the crossing; the rows below it from the driver,
isolation, stability and settling benches of the macro's configuration.

| Design | Gain ss_hot (dB) | P1dB ss_hot (dBm) | Gain ss_hot_bcs (dB) | P1dB ss_hot_bcs (dBm) | gm times load over the corners |
|---|---|---|---|---|---|
| commit 8737295 | 3.13 | 13.33 | 3.22 | 12.97 | 1.393 to 1.574 |
| slices 288 um, xrdeg 12.6 um, two squares of 1.62 pF | 2.53 | 13.47 | 2.65 | 13.31 | 1.396 to 1.532 |
| the same with three squares (kept) | 2.63 | 13.47 | 2.77 | 13.32 | 1.396 to 1.532 |
| three squares, loads 8.2 um | 2.69 | 13.43 | 2.84 | 13.28 | 1.429 to 1.568 |
| three squares, gate feeds of 2.9 kohm | 2.56 | 13.47 | 2.68 | 13.31 | 1.396 to 1.532 |

The kept design at the other locked corners (rf bench): tt gain 5.50 dB and P1dB 16.37 dBm (6.12
and 16.34 on commit 8737295), ff_cold 7.41 dB and 18.20 dBm (8.33 and 18.22). The listed misses:
drain efficiency at P1dB 18.67% at tt (19.05%), 13.63% at ss_hot (13.72%), 21.14% at ff_cold
(21.87%), each within a tenth of its figure; PAE ratio 0.570 at tt (0.549), -0.099 at ss_hot
(-0.178) and 0.719 at ff_cold (0.709).

The kept design at the other benches: the driver bench's bus swing at 14 dBm 0.683 V at ss_cold,
0.703 at ss_hot and 0.753 at tt (row at least 0.65 V); the isolation bench's driver gate-source
peak 2.53 V at ss_cold (2.75 on commit 8737295) and off-gate margin 372.4 mV at ff_hot; least mu
1.0231 at ss_hot; the input at tt 11.06 - j34.4 ohm (11.2 - j41.5). The settling bench at ss_hot
read 222 cycles after the jump and 131 after a 0.5 dB fall (198 and 104 on commit 8737295), 154 and
66 at tt (146 and 65): at the end of a 120-cycle fall the output at ss_hot lies 0.054 dB above its
settled level against 0.039 dB before, which reads compression about 0.015 dB lower near P1dB. The
gate feeds of 2.9 kohm, which give the gate the RC of the earlier two squares, left those figures
as they were, so the slow part is not the gate's own feed.

## Analysis

- At the same gm a slice's overdrive goes as its current (about 2 I / gm), so 10% less current at
  1.2 times the width lowers it by about 10% at every corner. At the crossing, where the loop
  raises the current most, the slices then expand more before the stage compresses. The crossing
  gains 0.35 dB and ss_hot 0.14 dB.
- The wider gates and the lower current cost about 0.5 dB of small-signal gain at every corner,
  which the third coupling square gives back in part. Gain at ss_hot is 2.63 dB against the row
  gain_four's 2.5; the gain spread over the corners falls from 5.20 to about 4.8 dB.
- The design meets the crossing by 0.32 dB (13.32 dBm, hand run of commit 84285b6 in the crossings
  configuration; 14.20 dBm at ff_hot_low and 17.90 dBm at ff_cold_wcs). The clean-clone CI run of
  commit 84285b6 holds every row at the locked corners: P1dB 13.47 dBm at ss_hot, gain 2.63 to 7.41
  dB, off-gate margin 372.4 mV, idle current 17.78 mA at tt, least mu 1.023, model error at most
  0.40 dB (README).
