# pae_backoff_ratio, attempt 2: gain repair, slices off against slices on

What changed: the driver slices are 240 um at the 40:1 bias ratio (8.4 dB of four-segment gain at
tt). Two ways of handling the driver with two segments were compared: slices switched off with
their segments (gate shunted to ground at the device, load switched off by a PMOS), and every
slice on in every setting.

Runs: hand runs of the macro schematic at tt with the code and enables held by sources, one
transient of 60 ns for each drive level, output over the last ten cycles; then the rf bench at tt
on the design kept (`signoff sim signoff/jiaseg.toml rf --corner tt`, schematic), whose back-off
steps bracket the output 9 dB under P1dB in each setting.

| Setting | Two-segment gain at back-off | Two-segment PAE | Four-segment PAE | Ratio |
|---|---|---|---|---|
| Slices off with their segments (hand runs, about 5.9 dBm) | 0.9 dB | 1.5% | 6.1% | 0.24 |
| Every slice on (hand runs, about 5.6 dBm) | 4.6 dB | 4.0% | 5.3% | 0.77 |
| Every slice on, rf bench at tt, 4.9 dBm | 4.5 dB | 3.4% | 4.4% | 0.77 |

Every slice stays on. Analysis: at the same output both settings carry the same fundamental
current into the load, and two segments need twice the bus swing, so the driver's supply current
rises from 10.8 to 13.9 mA while the stage's falls from 13.1 to 10.0 mA: 23.9 mA in both settings
(hand runs). The two-segment chain also has about 4.8 dB less gain, so the input power that the
PAE subtracts grows. The ratio stays below 1 with this driver. The row stays in
signoff/pending.

The CI run of commit 13c0517 (clean clone, every corner) gave 0.72 at tt, 0.27 at ss_hot, 0.77 at
ss_cold, 0.56 at ff_hot and 0.88 at ff_cold.
