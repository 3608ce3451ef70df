# Chain gain, attempt 2: wider slices, all slices on

What changed: each slice grows from 96 um to 240 um at the same 40:1 ratio to the bias diode,
so the driver idles near 6.4 mA instead of 2 mA. Every slice stays on in every seg_sel setting.

Runs: hand runs of the macro schematic at tt with the code and enables held by sources (ngspice,
one transient of 60 ns for each drive level, fundamental over the last ten cycles, driver gate
bias from an ideal source for the scan and from the bias block for the chosen point). The scan
traded gain against the 1 dB point of the chain:

| Slice width, gate bias, load | Driver idle | Small-signal gain | Output at 1 dB compression |
|---|---|---|---|
| 4 x 144 um, 0.85 V, 280 ohm | 5.9 mA | 9.7 dB | 12.1 dBm |
| 4 x 192 um, 0.85 V, 240 ohm | 7.8 mA | 10.1 dB | 11.6 dBm |
| 4 x 144 um, 0.90 V, 240 ohm | 8.2 mA | 10.6 dB | 10.0 dBm |
| 4 x 288 um, 0.75 V, 160 ohm | 5.1 mA | 6.6 dB | above 15 dBm |
| 4 x 240 um, bias block, 160 ohm (chosen) | 6.4 mA | 8.4 dB | 13.8 dBm |

The stage alone, its bus driven by an ideal sine at tt, loses 1.1 dB of gain at 0.6 V of bus
amplitude (13.5 dBm), and in the chain it compresses earlier. A driver biased for more gain runs
nearer class A and no longer expands to make up that loss, so every point above 9 dB put the
chain's 1 dB point below the 13 dBm limit. 12 dB within the 20 mA idle limit was not found.

Figure: see the README results table for the rf bench figures of this design.
