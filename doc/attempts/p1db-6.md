# p1db, attempt 6: lower driver pull-up with the new coil model

What changed: both earlier levers together. The driver's pull-up is 25 ohm (four 100 ohm rppd,
w=20u l=7.4u) with 20 pF of output coupling, as in attempt 4, and the coil carries 2.6 ohm of DC
resistance with 1.13 kohm across it, as in attempt 5. The driver change was not committed. Each
run folder holds the netlist it simulated (cells.spice).

Runs: `signoff sim signoff/jiaseg.toml rf --corner CORNER --out build/runs/p1db6_CORNER -j 1` at
ss_hot, ff_hot and tt, on commit 39cfce6 with the driver changed, extracted power stage.

| Corner | P1dB (dBm) | Gain (dB) | Driver gate-drain peak (V) | Switch gate-bulk peak (V) | iq_held error (%) |
|---|---|---|---|---|---|
| ss_hot | 13.13 | 2.69 | 2.98 | 1.87 | 1.83 |
| ff_hot | 15.79 | 4.57 | 3.18 | 2.38 | 2.23 |
| tt | 15.93 | 6.61 | 2.61 | 2.06 | 0.12 |

Result: p1db is met at ss_hot by 0.13 dB, and function_tt at tt, but driver_gate_drain is
broken at ff_hot (3.18 V against 3.0 V), so the change was not kept.

## Analysis

The stage's drain and the driver's pull-up share the 2.3 V supply at ss_hot. The figures below
are estimates worked from the design review's figures (about 30 mA of driver current at full
drive, about 28 mA in the stage at P1dB, a slice knee near 0.3 V) unless a run is named.

| Item at ss_hot | 40 ohm, 10 pF, series coil | 25 ohm, 20 pF, new coil |
|---|---|---|
| Drop across the driver's pull-up | 1.2 V | 0.75 V |
| Driver drain at rest | 1.1 V | 1.55 V |
| Fall of the driver drain to the knee | 0.8 V | 1.25 V |
| Bus amplitude the driver can give | about 0.67 V | about 1.0 V |
| Coil DC drop at the stage's current | 0.20 V | 0.07 V |
| P1dB, rf bench | 11.79 dBm (hand run, design review row 29) | 13.13 dBm (p1db6_ss_hot) |
| Small-signal gain, rf bench | 3.6 dB | 2.69 dB |

We read the table as follows.

- With 40 ohm the driver runs out first. The stage needs about 0.9 V on its bus for its own 1 dB
  point, and the driver gives about 0.67 V.
- With 25 ohm and 20 pF the driver gives more than the stage needs, and the chain's output
  saturates near 13.6 dBm (13.58 dBm at 13.8 dBm of input in p1db6_ss_hot, 13.35 dBm in
  p1db4_ss_hot with the series coil).
- The stage alone, its bus driven by an ideal sine, reached 13.2 dBm at ss_hot with the series
  coil (the hand run of attempt 3). It was not rerun with the new coil. The coil's 0.13 V of
  drain headroom was worth 0.28 dB here (attempt 4 to attempt 6), 0.2 dB with the present driver
  (attempt 5) and 0.43 dB at tt (attempt 5).
- So the chain now compresses where the stage does, within a few tenths of a dB. What limits it
  at ss_hot is the stage's drain swing at 2.3 V, and the margin left is 0.13 dB.

The driver's gate-drain stress moves the other way. The lower pull-up costs 0.9 dB of gain at
every corner, so the sweep needs about 1 dB more input, and the slice's gate swings further below
ground under its drain. At ff_hot, with 2.7 V, that gives 3.18 V, against
2.61 V for the present driver (CI run of commit 432945b) and 2.70 V with the new coil alone.
With the new coil, 40 ohm gave 11.99 dBm at ss_hot and 2.70 V at ff_hot (attempt 5), and 25 ohm
gave 13.13 dBm and 3.18 V. Taken as linear in between, 13.0 dBm needs about 0.89 of the step,
which puts the stress near 3.13 V. This is an interpolation, not a run, but it gives no pull-up
value that meets both rows.

With this topology the row is in reach at ss_hot only with a driver whose gate-drain stress
breaks its own row at ff_hot. No recorded attempt meets p1db at ss_hot and keeps
driver_gate_drain, so the row stays in signoff/pending with its best figure. A driver that keeps
its low pull-up and limits its gate's excursion below ground was not tried.
