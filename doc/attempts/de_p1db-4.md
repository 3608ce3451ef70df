# de_p1db, attempt 4: current split at P1dB after the gain repair

What changed: the driver slices are 240 um at the 40:1 bias ratio (finding 13 of the design
review), every slice stays on, and the series-switch wells follow the RF.

Runs: rf bench at tt, schematic (`signoff sim signoff/jiaseg.toml rf --corner tt`): P1dB 13.8 dBm
with 17.6% drain efficiency. For the split, a hand run of the macro schematic at tt at the P1dB
drive of 6.4 dBm, code 72 held, V_G held at its quiescent 0.879 V so that the bias is settled,
80 ns, averages and fundamentals over the last ten cycles:

| Share of the supply current at P1dB | mA |
|---|---|
| Power stage, from vdd_pa | 27.7 |
| Driver, all of it through its load resistors, from vdd | 25.2 |
| of which the bus-charging current (fundamental through the coupling cap, peak) | 20.5 |
| of which the load resistors' current beyond that | 4.7 |
| Bias, comparator and level shifters, from vdd | 0.7 |
| Total | 53.6 |

Output 13.85 dBm (24.3 mW) over 2.5 V and 53.6 mA gives 18.1%.

Ceiling: a resistive pull-up can charge the rising bus only from its own current, so its DC
current is at least the bus current's peak, 20.5 mA here. With the stage's 27.7 mA and 0.7 mA of
bias, the whole-supply efficiency of this topology cannot pass 24.3 / (2.5 x 48.9) = 19.9% at tt,
against the specification's 28%. The stage alone runs at 35%. The bus current follows the output
current as f / fT of sg13_hv, so no width or bias of the driver or stage moves the ceiling far;
only a resonated gate bus would, and that needs a coil that the specified blocks do not have. The
row stays in signoff/pending with its best figure.
