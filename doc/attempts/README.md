# Design attempts on rows still missed

Each record names what changed, the run that measured it and the figure. Three records with an
analysis are what lets a row stand as out of reach; until then the row stays in signoff/pending with
its best figure.

| Row | Records |
|---|---|
| de_p1db | de_p1db-1.md, de_p1db-2.md, de_p1db-3.md, de_p1db-4.md |
| pae_backoff_ratio | pae_backoff_ratio-1.md, pae_backoff_ratio-2.md, pae_backoff_ratio-3.md |
| p1db | p1db-1.md to p1db-12.md (attempt 7 met ss_hot only through the sweep's settling error; attempt 9, the wider stack, meets it with settled falls; attempt 10 missed the crossing ss_hot_bcs once the RF integration was corrected; attempt 11, shorter loads, met it by 0.06 dB and was not kept; attempt 12, wider slices at the same gm, meets it) |
| Chain gain (row gain_four since attempt 3, with a spread aim of 4 dB) | gain-1.md, gain-2.md, gain-3.md |
