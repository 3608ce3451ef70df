# pae_backoff_ratio, attempt 1: first cut

What changed: nothing; first cut with the driver slices at about 0.75 mA idle each and a
four-segment quiescent current of 11 mA.

Run: rf bench at tt, schematic (see the README results table for the run).

Figure: RATIO_FIGURE
