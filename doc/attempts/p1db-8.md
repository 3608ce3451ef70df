# p1db, attempt 8: settled falls, and Rb of 1 kohm

What changed: nothing in the circuit at first. The rf sweep's 0.5 dB falls were held 100 cycles
instead of 60, because a long copy of the settling bench showed that a fall held 60 cycles reads
about 0.05 dB high at tt, and the post's 1 dB point lies between two falls. Then Rb was drawn
7.8 um long (about 1 kohm in place of 250 ohm) to take its loss off the gate bus.

Runs, all by hand on copies of commit fd1f1d1, extracted power stage, code trimmed at 27 C:
- Settling bench held long at tt (2000 cycles after the jump to 11 dBm, 800 after a 0.5 dB fall and
  800 after the rise back), with Rb of 250 ohm: within 0.01 dB 212 cycles after the jump, 106 after
  the fall and 98 after the rise. A fall held 60 cycles reads 0.050 dB high, a jump held 150
  cycles 0.044 dB low.
- rf bench at ss_hot and tt with falls of 100 cycles (`signoff sim signoff/jiaseg.toml rf --corner
  ss_hot,tt`): P1dB 12.98 dBm at ss_hot (12.975) and 15.81 at tt, against 13.03 and 15.86 with
  60 cycles in the CI run of commit d69d43a. The row p1db is missed at ss_hot by 0.025 dB.
- Rb of 1 kohm, stage redrawn (DRC clean, `make stage-lvs` matched, own extraction): the settling
  bench held long needed 528 cycles after the jump and 236 after a 0.5 dB fall at tt, and 774 and
  308 at ss_hot, for 0.01 dB. The rf bench at tt with steps of 320 and 125 cycles (the stage's
  netlist changed by hand, not redrawn) read 6.84 dB of gain against 6.63 and P1dB 15.95 against
  15.86 dBm; on the schematic stage with doubled steps P1dB at ss_hot read 12.97 against 12.87.

| Case | P1dB ss_hot (dBm) | P1dB tt (dBm) | Gain tt (dB) | Jump / fall for 0.01 dB, tt (cycles) |
|---|---|---|---|---|
| Rb 250 ohm, falls 60 cycles (CI, d69d43a) | 13.03 | 15.86 | 6.63 | 212 / 106 |
| Rb 250 ohm, falls 100 cycles | 12.98 | 15.81 | 6.63 | 212 / 106 |
| Rb 1 kohm, steps 320 and 125 (tt only) | not run | 15.95 | 6.84 | 528 / 236 |

Analysis: with settled falls the 30 ohm driver of attempt 7 leaves P1dB at ss_hot 0.025 dB under
13 dBm, so attempt 7 met the row only through the sweep's settling error. Rb of 1 kohm gives about
0.1 dB of P1dB at ss_hot, which would meet the row by about 0.07 dB, but its steps settle 2.5 to 3.5
times slower, because V_G recovers through Rb at the DAC current; the rf, isolation and model
benches would need about three times their cycles, and CI about an hour on 8 cores against its
30 minutes. The sweep now holds its falls 120 cycles and Rb stays 250 ohm; the row p1db stays in
signoff/pending with its best figure until a faster bias feed (a larger DAC current into V_G, or a
buffered V_G) lets Rb rise within the CI budget. Figures with 120 cycles are those of the CI run
named in the README.
