# Chain gain, attempt 1: first cut

What changed: nothing; four 96 um slices near 0.5 mA idle each, each with its own 160 ohm rppd
load, 40 ohm in parallel on the shared drain.

Run: the CI run of commit 9cbfb65, rf bench at every corner, schematic.

Figure: 5.4 dB of four-segment small-signal gain at tt, 1.6 dB at ss_hot and 8.4 dB at ff_cold,
against the aim of 12 dB at tt and 9 dB at every corner.
