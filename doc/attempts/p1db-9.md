# p1db, attempt 9: the cascode stack

What changed: the power stage's knee. Each segment's common-source device is 300 um (40 fingers of
7.5 um) in place of 240 um, and its cascode 360 um (40 fingers of 9 um) in place of 240 um, on the
same pitch. The sense replica keeps its ratio of 1/16 (ten 7.5 um instances and a 90 um cascode),
and the bias block's diode replica its 3/40 (90 um). The cascode's source and drain straps lie
2.4 um apart and the drain bus covers the drain straps only, which holds the wiring from drain to
d0 at 28 fF. With it came the driver's wiring estimates of the design review (0.3 ohm in vdd,
0.2 ohm from the drains to the coupling cap and 0.2 ohm in vss, with loads of 8.75 um so that the
pull-up stays 29.8 ohm), and the maximum input power rose from 13 to 14 dBm, because 13 dBm now
compresses four segments only 0.84 dB at ff_hot.

The stage's own compression is read by a new record bench, stage_compression (`make
stage-compression`): the four segments and the match from an ideal gate-bus source at the DC level
that gives 11 mA, rising amplitudes of 100 cycles, with the drain's and d0's least values at each
step.

Runs, all by hand with `signoff sim signoff/jiaseg.toml BENCH --corner CORNER` on copies of the work
tree on commit ea9dd4d with the change, extracted stage unless marked. The chain's P1dB is the rf
bench's at ss_hot with falls of 120 cycles; the stage's columns are the stage_compression bench's.

| Case | Stage P1dB (dBm) | Stage compression near 13.3 dBm out (dB) | Chain P1dB at ss_hot (dBm) | mu, least of five corners |
|---|---|---|---|---|
| Before (240 / 240 um, CI of 0489d1f) | 11.27 | 1.9 at 13.21 | 12.97 | 1.021 |
| Cascode 360 um in an isolated p-well on d0 | 12.55 | 1.29 at 13.30 | not measured | 0.955 |
| The same, 20 ohm in each cascode's gate | 11.84 | 1.48 at 13.10 | not measured | 1.015 (ss_hot, ss_cold) |
| Cascode 360 um on the substrate | 12.00 | 1.57 at 13.39 | 13.19 (13.13 with the driver's wiring) | 1.022 |
| Cascode 480 um on the substrate, with wiring | 12.38 | 1.31 at 13.21 | 12.99 | 1.019 |
| Cascode 360 um, quiescent target 10 mA, with wiring | 12.61 | 1.26 at 13.25 | 13.03 | not measured |
| Common source 300 um, cascode 360 um, diode replica 72 um, with wiring | 12.88 | 1.27 at 13.52 | 13.35 (iq_held 3.5%) | not measured |
| The same, target 10 mA | not measured | | 13.22 | not measured |
| Kept: common source 300 um, cascode 360 um, diode replica 90 um, with wiring | 12.88 | 1.27 at 13.52 | 13.33 (iq_held 1.79%) | 1.023 |

On the schematic stage the isolated cascode read mu above 1.06; the extraction adds 36 fF of wiring
from drain to d0 beside the drain junction, which then also lies between drain and d0
(doc/failures.md). The quiescent point was worked on the stage alone at ss_hot: 9, 10 and 11 mA
read 0.90, 1.26 and 1.57 dB of compression near 13.1 to 13.4 dBm out, at 15.9, 16.4 and 16.9 dB of
gain, but in the chain 10 mA gave 0.1 dB less P1dB than 11 mA (the driver's share of the chain's
compression was not taken apart); the target stays 11 mA.

The kept design at ss_hot: P1dB 13.33 dBm at 12.19 dBm of input, four-segment gain 2.13 dB (2.75
before), drain efficiency at P1dB 13.93%, PAE ratio -0.56, held quiescent error 1.79%. At tt the
stage alone compresses 1 dB at 15.56 dBm, with d0 at 0.37 V and the drain at 0.53 V at that step,
and at ss_hot at 12.88 dBm, with d0 at 0.50 V and the drain at 0.76 V. The stability bench reads mu
1.023 to 1.027 at 10 GHz at every corner, and the driver bench's bus swing at 13 dBm 0.698 V at
ss_cold (row limit 0.6 V).

Analysis: the knee sits in both devices. At ss_hot and the current peak d0 falls to about 0.4 V,
where the common-source device is in triode, and the cascode keeps about 0.25 V. A wider
common-source device lowers its own triode drop and a wider cascode lowers d0's fall, but each
adds capacitance: the cascode's at the drain, where it detunes the match (480 um lost 0.14 dB
against 360 um in the chain), and the common-source device's on the gate bus, which costs the
driver 0.6 dB of gain at ss_hot. Removing the cascode's body effect was worth 0.3 dB of the stage's
compression, but not with the drain junction on d0. The row p1db is met at ss_hot by 0.33 dB in
this hand run and in the clean-clone CI run of commit 3009185 (13.3257 dBm in both). The
reference run (gear integration, reltol 1e-4, trtol 1, falls of 400 cycles, make rf-reference on
the same circuit) read 13.346 dBm, so the CI bench's own error there is 0.020 dB, on the low side.
