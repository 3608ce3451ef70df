# Crossings of the corners

The locked corners pair slow process with low supply and fast process with high supply, with the
passives' corner following the transistors'. The crossings below were run once by hand, outside
CI, on the shortest bench of each block: `signoff sim signoff/crossings/jiaseg_crossings.toml dac trim
stability startup --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0`, schematic, on the tree of
this file's commit, with the sense replica still one instance. Slow process at -40 C and 2.3 V is the
locked ss_cold and was not repeated. These runs predate the bias block of 3/40 replica current
(doc/failures.md) and were not repeated with it: its DAC currents, codes and idle current differ.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ff_hot_low | ff, 2.3 V, 105 C, bcs |
| ss_hot_bcs | ss, 2.3 V, 105 C, bcs |
| ff_cold_wcs | ff, 2.7 V, -40 C, wcs |

| Figure (bench) | ff_hot_low | ss_hot_bcs | ff_cold_wcs | Limit |
|---|---|---|---|---|
| DAC falling steps at 2.3 V (dac) | 0 | 0 | 0 | 0 |
| Smallest bit-mirror source-drain voltage (dac) | 0.96 V | 0.81 V | 1.34 V | |
| Trim code at the corner (trim) | 57 | 57 | 160 | 0 to 255 |
| Quiescent-current error after the trim (trim) | 0.43% | 0.21% | 0.09% | 10% |
| No-signal supply current (trim) | 20.1 mA | 20.3 mA | 17.2 mA | 20 mA, at tt only |
| Least mu, 0.1 to 10 GHz (stability) | 1.095 | 1.095 | 1.104 | 1 |
| Frequency and setting of the least mu | 0.1 GHz, trim mode | 0.1 GHz, trim mode | 0.1 GHz, trim mode | |
| Quiescent-current error with the 27 C code (stability) | 3.7% | 3.5% | 4.5% | |
| Start-up settling after 90% of the supplies (startup) | 9.5 us | 9.5 us | 9.4 us | 20 us |

Every block works at the three crossings and no row of the specification misses there. The idle
supply current passes 20 mA at 105 C with 2.3 V in both process corners, where the specification
sets no limit; at tt the trim bench gives 18.1 to 18.8 mA over ten mismatch samples (signoff run in
the work tree, not CI). The rf bench, whose P1dB
misses at ss_hot, was not run at the crossings.
