# pae_backoff_ratio, attempt 1: first cut

What changed: nothing; first cut with the driver slices at about 0.75 mA idle each and a
four-segment quiescent current of 11 mA.

Run: rf bench at tt, schematic (see the README results table for the run).

Figure: not measured. In the CI run of commit 5784921 the two-segment sweep did not reach the back-off output, and in that of commit 9cbfb65 the rf runs stopped early (README results). The stability bench at tt reads S21 of 7.0 dB with four segments and -1.9 dB with two at 2.5 GHz: halving the driver slices with the segments costs about 9 dB of gain, so at the back-off output the two-segment setting needs about 9 dB more source power, which the PAE subtracts. This is a structural cause, beyond the standing currents of finding 3.
