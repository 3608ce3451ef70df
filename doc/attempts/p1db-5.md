# p1db, attempt 5: coil DC resistance

What changed: the coil model keeps Q = 10 at 2.45 GHz but carries only the DC resistance of a
TopMetal2 spiral, 2.6 ohm (its value at 105 C), with the rest of the loss in 1.13 kohm across the
coil, instead of 7.2 ohm in series. At the stage's current near P1dB that returns about 0.13 V of
drain headroom at every corner. The driver is the present one (40 ohm, 10 pF).

Runs: `signoff sim signoff/jiaseg.toml rf --corner CORNER --out build/runs/p1db5_CORNER -j 1` at
ff_hot and tt on commit 629a2ae with the coil changed (committed as b8cd620), and at ss_hot as
build/runs/p1db5r_ss_hot on commit 39cfce6. The first ss_hot run (p1db5_ss_hot) printed no P1dB,
as its sweep stopped before a point under 1 dB of compression. The sweep now falls further, and
the rerun took the same steps plus one. Extracted power stage in all.

| Corner | P1dB (dBm) | Gain (dB) | Driver gate-drain peak (V) | Switch gate-bulk peak (V) | iq_held error (%) |
|---|---|---|---|---|---|
| ss_hot | 11.99 | 3.60 | 2.44 | 1.76 | 1.85 |
| ff_hot | 14.70 | 5.45 | 2.70 | 2.30 | 2.25 |
| tt | 14.95 | 7.39 | 2.20 | 2.00 | 0.16 |

Result: the coil's DC drop is worth 0.2 dB at ss_hot (11.79 dBm before, the project's design
review, row 29) and 0.43 dB at tt (14.52 dBm before, rf bench at tt in the main tree), with no
change of gain. At ss_hot the driver still clips first, so the stage's extra headroom is mostly
unused there. p1db still misses at ss_hot by 1.0 dB.

The coil model is kept on its own merit. Its mu check is in the stability bench's runs stab_tt
and stab_ss_hot on commit 39cfce6, with the lesser mu of this and the series model:

| Corner | mu_min | Setting | Frequency | mu_min, new model alone | mu_min, series model alone |
|---|---|---|---|---|---|
| tt | 1.0261 | trim mode | 10 GHz | 1.0441 | 1.0261 |
| ss_hot | 1.0211 | trim mode | 10 GHz | 1.0386 | 1.0211 |

The new model gives the lesser mu at 56 of the 81 frequencies, 0.1 to 2.4 GHz, where its Q is
higher than the series model's. The least mu falls at 10 GHz with the series model, whose Q
there is 41 against 3.7.

The trim bench at tt on commit 1e32565 (run trim_tt, ten samples) gives an idle current of
18.99 mA with this coil, against the limit of 20 mA.
