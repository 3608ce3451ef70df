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
| Start-up settling after 90% of the supplies (startup) | 9.52 us | 9.58 us | 9.44 us | 20 us |

Every block works at the three crossings and no row of the specification misses there. Every trim
printed logic_nodes_reached = 24, and every trim at 27 C printed trim_temp_c = 27. The resistor
corner moves the codes by about a factor of two (ss_hot_bcs trims to 77 against 172 at the locked
ss_hot with wcs passives), because I0 follows the degeneration resistance, and both ends stay well
inside the range. The no-signal supply current passes 20 mA at 105 C with 2.3 V and bcs passives in
both process corners, where the specification sets no limit. The rf bench, whose P1dB misses at
ss_hot, was not run at the crossings.
