# Chain gain, attempt 3: the driver biased for constant transconductance

What changed: the driver's bias no longer mirrors the flattened reference's current. A
constant-transconductance reference of its own (spice/jiaseg_bias.spice, driver bias) sets vdrv:
a diode of 1/20 of a slice, a device four times as wide at the same current through a PMOS mirror,
and an rppd of about 1.2 kohm between the wide device's source and vss, with its own start-up. Its
loop fixes the diode's gm near 1/R, and the slices, twenty times the diode on the same gate
voltage, copy it. A 1/2.5 um PMOS from vdd into the rppd (xpinj) lowers the loop's current as the
supply and the PMOS's strength rise; it cancels the slices' rise with supply through their drains
and takes current off the ff corners. The slices' loads went from 8.75 to 7.25 um (117 to 98 ohm
each, 24.9 ohm with the wiring) to win back the P1dB at ss_hot that the higher gain cost. The
stage, its held quiescent current, the trim and the held code are as before.

## The reference alone

The driver_bias bench (`signoff sim signoff/jiaseg.toml driver_bias --corner C`): the bias block and
the driver at the corner, and a replica slice at the driver's operating point for its gm, on the
work tree of this attempt and, for the constant-current bias, on a copy of commit a7b1abc with the
same bench.

| Corner | Slice current, constant current (mA) | Slice gm (mS) | gm times load | Slice current, this attempt (mA) | Slice gm (mS) | gm times load |
|---|---|---|---|---|---|---|
| tt | 1.66 | 14.5 | 1.70 | 1.77 | 15.0 | 1.47 |
| ss_hot | 1.38 | 10.7 | 1.39 | 1.89 | 12.8 | 1.39 |
| ss_cold | 1.46 | 15.1 | 1.93 | 1.12 | 13.0 | 1.38 |
| ff_hot | 2.03 | 14.0 | 1.50 | 2.73 | 16.6 | 1.48 |
| ff_cold | 2.11 | 19.8 | 2.08 | 1.62 | 17.0 | 1.49 |

The loads were 117 ohm each before and are 98 ohm now, so gm times load spans 1.39 to 2.08 (49%)
at constant current and 1.38 to 1.49 (8%) here. At tt the driver draws 6.76, 6.90 and 7.00 mA at
2.3, 2.5 and 2.7 V; without xpinj a hand run of the bias and driver rose 12% over the same range.
The reference's diode carries 39 uA at ss_cold to 106 uA at ff_hot, and xpinj 11 to 30 uA.

The loop does not hold gm exactly. With a 4 V supply, and with or without the wide device's body
on its source, the slice's gm fell 16 to 19% from -40 to 105 C at one process in hand runs of the
loop alone: these 0.45 um devices are neither square-law nor exponential, so gm times R is not a
constant of the loop. K = 2 and K = 8 and wider mirrors moved the fall by a few percent only. The
rppd loads' own rise at the slow corners makes up most of what is left.

## The chain

Hand runs of the rf bench (`signoff sim signoff/jiaseg.toml rf --corner C`, extracted stage), one
core each beside up to seven others. Before: the clean-clone CI run of commit 3009185.

| Design | Gain tt | ss_hot | ss_cold | ff_hot | ff_cold | Spread | P1dB at ss_hot |
|---|---|---|---|---|---|---|---|
| constant current, 117 ohm loads (CI of 3009185) | 5.97 | 2.13 | 7.56 | 3.97 | 9.18 | 7.05 | 13.33 |
| constant gm, 117 ohm loads | 6.18 | 3.34 | 6.48 | 5.07 | 8.11 | 4.77 | 13.04 |
| constant gm, 98 ohm loads (kept) | 5.68 | 2.84 | 6.01 | 4.53 | 7.58 | 4.74 | 13.43 |

With constant gm the gain at ss_hot rose by 1.2 dB and P1dB there fell by 0.29 dB, to a margin of
0.04 dB: the chain's P1dB at ss_hot leans on the driver's expansion (finding 23 of the design
review), and a driver that runs more current at a higher overdrive expands less. The knobs that
win P1dB back at ss_hot all trade it against gain along about the same line, 0.6 dB of P1dB for a
dB of gain (rf bench at ss_hot, hand runs):

| Change from constant gm with 117 ohm loads | Gain (dB) | P1dB (dBm) |
|---|---|---|
| none | 3.34 | 13.04 |
| gate-bias resistors 7.5 kohm in place of 5 kohm | 3.36 | 13.05 |
| clamp diode 240 um in place of 480 um (clamps start about 20 mV earlier) | 3.27 | 13.08 |
| clamp diode 120 um | 3.13 | 13.14 |
| loads 8.0 um (107 ohm) | 3.11 | 13.23 |
| loop resistor 10 um in place of 9 um (less current) | 2.72 | 13.23 |
| loads 7.5 um (101 ohm) | 2.94 | 13.36 |
| loads 7.25 um (98 ohm) with the loop resistor at 8.5 um | 3.17 | 13.28 |
| loads 8.0 um, clamp diode 120 um | 2.90 | 13.32 |
| loads 7.25 um (98 ohm), kept | 2.84 | 13.43 |
| loads 7.25 um, clamp diode 240 um | 2.77 | 13.46 |
| loads 7.25 um, clamp diode 120 um | 2.62 | 13.50 |
| loads 6.5 um (88 ohm) | 2.51 | 13.60 |

The kept point holds 0.43 dB of P1dB margin at ss_hot, more than the 0.3 dB aimed at before, and
leaves room for the driver's drawing. Shorter loads lower the pull-up's drop at
full drive, so the driver's drain keeps the swing that the stage needs at 2.3 V; they take gain at
every corner alike, so they do not widen the spread.

## Result

The kept design (hand runs of the rf bench at the five corners on this work tree) holds the
four-segment gain between 2.84 dB (ss_hot) and 7.58 dB (ff_cold), a spread of 4.74 dB against
7.05 dB before, with 5.68 dB at tt. P1dB reads 13.43 dBm at ss_hot, 16.47 at tt, 16.23 at ss_cold,
16.22 at ff_hot and 18.32 at ff_cold, each at or above its earlier figure. The isolation bench's
stress rows at 14 dBm stay met (worst 2.78 V on the cascode at ff_cold, 2.68 V driver gate-drain at
ff_hot, 2.64 V driver gate-source at ss_cold), the off-gate margin reads 370 mV at ff_hot, and the
driver bench gives the bus 0.725 V at ss_cold with the held code. The new row gain_four takes its
floor, 2.5 dB, from the figure at ss_hot; the row driver_gm_hold holds the slice's gm times its
load within 10% of tt's 1.47. The clean-clone CI run that stands in the README holds the figures of
record.

## Analysis

- The driver's own gain now holds: its slice gm times load varies by 8% over the corners in place
  of 49%. What is left of the spread is the stage's: at its held 11 mA a segment's gm still falls
  with mobility, about 3 dB from ff_cold to ss_hot (finding 25), and the stage's drain sees the
  same match at every corner.
- The aim of 4 dB is missed by 0.74 dB. Closing it would take the driver's gain rising at the slow
  and hot corners by as much as the stage's falls, that is more current at ss_hot than constant gm
  gives. Every such step trades P1dB at ss_hot at about 0.6 dB per dB of gain, because the chain's
  P1dB there leans on the driver's expansion, and the row p1db keeps its 0.3 dB of margin first.
  An injector twice as strong, which took more current off the ff corners, collapsed the loop.
- Costs: the driver draws 0.4 mA more at tt (6.90 mA against 6.50 mA, driver_bias bench), inside
  the idle limit; two out-of-reach rows move with the gain at back-off: the PAE ratio reads 0.48
  at tt (0.59 before) and drain efficiency at P1dB 18.79% at tt (19.65% before).
