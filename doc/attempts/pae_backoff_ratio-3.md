# pae_backoff_ratio, attempt 3: the bound, and the idle current moved to the stage

What changed: in a trial of this attempt the four-segment quiescent target was 11.8 mA instead of
11 mA (iq_target in benches/tester.inc), so iref_trim was 11.8 mA / 16, a change of the product's
trim target and of the tester's reference. The driver was unchanged. The trial was not kept, and
the design stays at 11 mA (see the analysis at the end).

## The bound at tt

We ran a copy of the rf bench's deck at tt (commit 629a2ae, the deck that `signoff sim
signoff/jiaseg.toml rf --corner tt` wrote) by hand, with two 0 V sources added inside the macro,
one in the driver's vdd feed and one in the stage's drain. The deck also wrote the split supply
currents and the stage's drain current beside the usual waveforms. It gave the same figures as the
signoff run of the same commit (pae_ratio 0.6597 against 0.6599). Each figure below is interpolated
at the back-off output of 5.52 dBm between the two settled steps of each setting. Every one is a
mean or a fundamental over the last ten cycles of its step.

| At 5.52 dBm out, tt | Four segments | Two segments |
|---|---|---|
| Stage, from vdd_pa (mA) | 13.57 | 10.40 |
| Driver, from vdd (mA) | 10.79 | 15.09 |
| Bias, comparator and level shifters, from vdd (mA) | 1.37 | 1.37 |
| vddd (mA) | 0.00 | 0.00 |
| Total (mA) | 25.74 | 26.86 |
| Stage drain current, fundamental peak (mA) | 14.83 | 14.89 |
| Chain gain (dB) | 7.24 | 3.52 |
| PAE (%) | 4.53 | 2.99 |

The driver idles at 6.62 mA in the same run (small-signal step, held code). Every slice stays on,
so its idle current is the same in both settings. The stage's fundamental current is set by the
output alone, and a class-B stage draws (2/pi) of it, 9.48 mA. The bound takes the two-segment
chain with its driver at idle and its stage at that class-B floor, with no quiescent share added.

| Step | Figure |
|---|---|
| Four-segment current at back-off | 25.74 mA |
| Two-segment floor, 6.62 + 1.37 + 9.48 | 17.47 mA |
| Current ratio at most, 25.74 / 17.47 | 1.47 |
| Input-power factor (1 - 1/G2) / (1 - 1/G4), 0.555 / 0.811 | 0.684 |
| Ratio at most, 0.684 x 1.47 | 1.01 |
| Measured ratio | 0.66 |

The bound stays under 1.4. With the measured gains, the ratio reaches 1.4 only if the two-segment
chain draws 12.6 mA or less. The driver's idle current and the stage's class-B floor together are
16.1 mA, so this is out of reach even with no bias current at all. Gain alone does not close the gap.
With the driver at idle and the stage at class B, 1.4 needs a two-segment gain of 6.4 dB, 0.8 dB
under the four-segment gain. With the driver's actual 15.09 mA, the current ratio is 0.99, and even
an unlimited two-segment gain gives only 0.99 / 0.811 = 1.22. A stage in class C would draw less
than the class-B floor, but it needs more drive, which the two-segment chain lacks.

The measured ratio lies well under the bound mainly because of the driver. Two segments need twice
the bus swing for the same drain current, and the resistive pull-up's mean current rises with that
swing, 8.5 mA above idle. The stage itself runs within 0.9 mA of its class-B floor.

The figures of finding 19 of the design review (24.6 mA, 9.9 dB and 4.7 dB of gain, a factor of
0.73) were not reproduced. This design has 7.41 dB of small-signal gain at tt, so its back-off gain
cannot be 9.9 dB. The bound above comes from the runs named here.

## Moving idle current from the driver to the stage

Two hand runs of the same deck, with the stage's split, took the quiescent target to 13 mA. Run A
kept the driver. Run B also cut the driver's bias mirror (xpdrive) from 284 to 230 fingers, about
1.1 mA less in the slices. Idle current is vdd_pa plus vdd in the small-signal step, four segments.

| Run, tt | Quiescent target | Driver idle | Idle current | Gain four / two at back-off | PAE four / two | Ratio | Bound |
|---|---|---|---|---|---|---|---|
| Hand, as built | 11 mA | 6.62 mA | 19.01 mA | 7.24 / 3.52 dB | 4.53 / 2.99% | 0.660 | 1.01 |
| Hand A | 13 mA | 6.62 mA | 21.00 mA | 7.99 / 4.11 dB | 4.39 / 3.27% | 0.744 | 1.11 |
| Hand B | 13 mA | 5.56 mA | 19.92 mA | 7.43 / 3.73 dB | 4.73 / 3.33% | 0.703 | 1.12 |

Each mA of quiescent current adds about 0.042 to the ratio, through gain, since the stage's gm
rises in both settings. Each mA taken from the driver takes about 0.039 away for the same reason.
Moving idle current from the driver to the stage is therefore nearly neutral. Only the spare idle
current helps. The bound moves from 1.01 to about 1.1, still under 1.4.

Run A's 21 mA breaks idle_current. A 13 mA target would also run the DAC out of codes. The DAC
current follows 256 + 3 x code unit fingers, so the code 221 that the CI run of commit 432945b found
at its highest sample at 11 mA would need about code 277. That figure is estimated, not run.

## The attempt

We spent the idle current that was spare at tt on the stage: 11.8 mA with the driver as built.
The benches that compare the quiescent current with its target (rf, trim, stability, isolation)
now read the target from the tester's iq_target through iq_ref. The stability bench's trim-mode
reference follows too. The trimsplit and stage benches still bias at 11 mA.

| Run, tt, schematic | Ratio | Gain four / two at back-off | PAE four / two | P1dB | Idle current | iq_held | Trim code |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/jiaseg.toml rf --corner tt`, commit 629a2ae | 0.660 | 7.24 / 3.52 dB | 4.53 / 2.99% | 14.52 dBm | 18.96 mA (CI run of 432945b) | 0.13% | 124 |
| The same with 11.8 mA (build/runs/pae3_c118, trim bench in pae3_c118_trim) | 0.691 | 7.55 / 3.75 dB | 4.51 / 3.12% | 14.47 dBm | 19.76 mA | 0.08% | 140 |

The trim bench at tt (`signoff sim signoff/jiaseg.toml trim --corner tt --samples 0`) read an
iq_error_pct of 0.09% at code 140. function_tt, idle_current, iq_held and iq_trimmed (nominal)
are met at tt. At ss_cold the same bench (nominal, build/runs/pae3_c118_trim_sscold) found code
185 with an error of 0.02%. The code estimate above gives 184 from the crossing at 166 that the
trim budget note's rerun found at 11 mA. The stability and isolation benches at tt, which now read
iq_ref, held code 140 with an iq_held_error_pct of 0.09%, mu_min 1.027 and an off_gate_margin of
533 mV. The other corners and the mismatch samples of iq_trimmed were not run.

Analysis: the ratio rises by 0.03, to 0.69. The change takes the idle-current margin at tt from
1.04 mA to 0.24 mA. It also takes the highest trim code of the CI samples from 221 to about 243 of
255 (estimated). The bound stays near 1.0 with any split of the 20 mA idle current, so the row is
out of reach with a resistively loaded driver whose slices all stay on. It stays in
signoff/pending with its best figure. The 11.8 mA target was not kept: it gains 0.03 against the
limit of 1.4 for most of the idle-current margin and some of the trim range. The trial's changes
(the target and the benches reading it) are not part of the design.
