# de_p1db, attempt 2: wider driver slices

What changed: driver slices widened from 96 um to 192 um at the same idle current, input coupling
caps from 1.35 pF to 2.4 pF, so each slice reaches its peak current with less gate swing.

Run: the same hand transient as attempt 1 (ideal V_G, tt, schematic).

Figure: 18.3% at 14.4 dBm output; the small-signal gain rose from 7.2 to 8.7 dB. The driver still
drew 30.1 mA at that level, as much as the stage, so the floor set by the gate-bus charge stands.
The change was not kept: the wider slices load the driver output with more drain capacitance and
the gain it bought compressed earlier in the bench (see doc/failures.md, small-signal gain).
