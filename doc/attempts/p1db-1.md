# p1db, attempt 1: driver bias 48 uA

What changed: the driver bias mirror was halved from 97 uA to 48 uA (slices near 0.95 mA idle
each), after a hand scan with ideal V_G showed a flat gain near 0.75 mA a slice.

Run: rf bench at tt, schematic, `signoff sim signoff/jiaseg.toml rf --corner tt` on the tree of
commit 5784921 (run folder build/rf_b, post run by hand after a fix to the marks file).

Figure: P1dB -1.8 dBm of output, with 8.0 dB of small-signal gain read after the top of the rough
sweep. The rough sweep itself, referred to the quiescent point, put the 1 dB point near +1.3 dBm
of input, or about 7.5 dBm of output, so the row missed by more than 5 dB either way.
