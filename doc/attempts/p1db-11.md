# P1dB, attempt 11: shorter driver loads at the crossing ss_hot_bcs

With the RF integration corrected (commit 8737295), the crossing ss_hot_bcs (ss, 2.3 V, 105 C,
every passive at bcs) reads P1dB 12.97 dBm against the specification's 13 dBm, with a four-segment
gain of 3.22 dB; the locked ss_hot reads 13.33 dBm and 3.13 dB (clean-clone CI run of commit
8737295). The cause is that of attempt 10: the driver's constant-transconductance reference follows
the rppd corner and raises the slices' current, and so their overdrive, at bcs.

## What changed

The four slice loads xrl0 to xrl3 are 7.65 um long instead of 8 um (about 102 ohm), with the
replica load of the driver_bias bench to match; nothing else. gm times load falls 4.4% at every
corner, which the row driver_gm_hold (at least 1.32) allows only down to ss_hot's 1.334.

## Runs

Hand runs on a work tree of commit 8737295 with the change, `signoff sim` of the rf bench at
ss_hot_bcs and ss_hot in one configuration that takes the locked corners and the crossing, and of
the driver_bias bench at all six.

| Design | Gain ss_hot (dB) | P1dB ss_hot (dBm) | Gain ss_hot_bcs (dB) | P1dB ss_hot_bcs (dBm) | gm times load, least |
|---|---|---|---|---|---|
| commit 8737295 (8 um loads) | 3.13 | 13.33 | 3.22 | 12.97 | 1.393 (ss_hot) |
| loads 7.65 um | 3.01 | 13.41 | 3.07 | 13.06 | 1.334 (ss_hot) |

The listed misses at ss_hot: drain efficiency at P1dB 13.62% (13.72%), PAE ratio -0.227 (-0.178),
which falls as the back-off output rises with P1dB while the two-segment gain there stays below
0 dB.

## Analysis

The crossing gains 0.09 dB for 0.12 dB of gain, which meets 13 dBm by 0.06 dB, but the row
driver_gm_hold is left with 0.014 of margin at ss_hot and no room to go further: at fixed slices
the loads and xrdeg can only trade gm times load against the overdrive. The design was not kept;
attempt 12 changes the overdrive at the same gm times load instead.
