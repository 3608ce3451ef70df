# p1db, attempt 4: lower driver pull-up

What changed: each driver slice's rppd pull-up went from 160 ohm (w=20u l=12u) to 100 ohm
(w=20u l=7.4u), so the four give 25 ohm instead of 40 ohm, and the output coupling capacitor went
from 10 pF (82 um square) to 20 pF (116 um square). The coil was still the series model (7.2 ohm).
The change was not committed. Each run folder holds the netlist it simulated (cells.spice).

Runs: `signoff sim signoff/jiaseg.toml rf --corner CORNER --out build/runs/p1db4_CORNER -j 1` at
ss_hot, ff_hot and tt, on commit 629a2ae with the driver changed, extracted power stage.

| Corner | P1dB (dBm) | Gain (dB) | Driver gate-drain peak (V) | Switch gate-bulk peak (V) | iq_held error (%) |
|---|---|---|---|---|---|
| ss_hot | 12.85 | 2.70 | 2.98 | 1.87 | 1.81 |
| ff_hot | 15.27 | 4.58 | 3.18 | 2.38 | 2.21 |
| tt | 15.27 | 6.63 | 2.61 | 2.06 | 0.10 |

Against the present design, with 11.79 dBm and 3.6 dB of gain at ss_hot (a hand run on the bias
change, the project's design review, row 29), and 14.52 dBm with 7.41 dB at tt (rf bench at tt in
the main tree on the same design), the lower pull-up gives about 1.1 dB of P1dB at ss_hot and
0.75 dB at tt, and costs 0.8 to 0.9 dB of gain. The estimate was 12.8 to 13.3 dBm at about
1.6 dB less gain, and the run gave the low end of that range at about half the gain cost.

Result: p1db still misses at ss_hot by 0.15 dB, and driver_gate_drain is broken at ff_hot
(3.18 V against 3.0 V). At ss_hot the output saturates near 13.35 dBm, only 0.5 dB above the 1 dB
point.

The peak is the slice's drain above its gate, which swings below ground at full drive. With less
gain the sweep climbs to more input (its top step was 12.9 dBm at ff_hot, against 11.1 dBm with
the present driver in p1db5_ff_hot), so the peak rose from 2.61 V (CI run of commit 432945b) to
3.18 V. The change was not kept.
