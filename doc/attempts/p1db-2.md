# p1db, attempt 2: driver bias 30 uA

What changed: the driver bias mirror carries 30 uA (slices near 0.5 mA idle each), so the driver
expands with drive and makes up the stage's early loss of transconductance. P1dB is referred to
the small-signal step at the quiescent point, and run 2 ends 1 dB above the rough compression.

Run: the CI run of the commit named in the README results table.

Figure: no CI figure yet (README results); the first sweep at tt on the same design reached 14.4 dBm of
output at +10 dBm of input with the gain 0.95 dB below its small-signal value.
