# Design failures

Each failure met while building the first cut, with its cause and the fix that stands in the design or
benches now.

## Bias settled over microseconds after a DAC step

The first DAC switched each bit mirror's gate between pbias and vdd. A step of a high bit dumped the
gate charge of up to 384 unit fingers onto pbias, which is held only by the 8.6 uA reference, and the
replica voltage V_G fell before it recovered over several microseconds. In the trim bench at tt the
search then ended at code 240 with the sense replica far above its target. The DAC now steers
current: every bit mirror stays on and a PMOS pair sends its current either to the replica or to
ground, so pbias sees a fixed load. The trim bench at tt then found code 72 and met the quiescent
target within 0.1%.

## Level shifter did not flip at low vddd

With an 8:1 pull-down to keeper ratio the shifter stopped flipping at vddd = 0.95 V against vdd =
2.7 V at slow process and -40 C, which left 0.13 V of margin below the 1.08 V minimum. The ratio is
now 16:1; the shifter then flips at 0.95 V within 4.3 ns (block transient at all five corners).

## Logic lost in a second transient

ngspice's Icarus shim cannot restart, so the logic stopped in the second transient of a deck
("mismatched XSPICE/co-simulator input counts: 14/0"), and the Verilator shell does not restart
cleanly either: after the first transient its outputs stayed low, which turned every segment off.
The benches that trim at 27 C and 2.5 V now cut the logic off after the trim transient and hold
its outputs (the code, the segment enables, mission mode) from bench sources, so that their RF, DC
and S-parameter analyses run at the corner without it. The trim bench, which trims at the corner,
still runs its trim and its held-code step in one transient, stopped and resumed.

## Truncation-error stepping lost the small-signal gain

With a 1 ns maximum step for the trim, the RF part of the single transient was stepped by truncation
error alone, and the small-signal gain came out 1.5 dB low against a run with 1 ps steps. The RF
part is now a transient of its own with a 10 ps maximum step.

## Logic drives nothing in an S-parameter run

The .sp analysis solves an operating point, in which the co-simulated logic drives its outputs low.
The first stability run therefore had every segment and slice off and reported a mu of 1.07 that
said nothing about the amplifier. The stability bench now holds the logic's static levels for each
setting from bench sources after the trim transient.

## Control-script comparisons wrote files

In the ngspice control language, `>` and `<` redirect output, so `let b = v(x) > high` wrote a file
and left the trim code at 0. The benches use `gt` and `lt`.

## Gain drooped from low drive, P1dB far too low

With the driver slices at 1.6 mA idle each, and again at 48 uA of driver bias (about 0.95 mA a
slice), the chain lost gain steadily from -25 dBm on: the stage's transconductance in moderate
inversion falls with swing and the driver did not expand enough to make it up. The rf bench at tt
put P1dB at -1.8 dBm of output with 48 uA. With 30 uA (about 0.5 mA a slice) the driver expands
with drive, the gain stays within 0.3 dB of its small-signal value of 5.4 dB up to +8 dBm of input
and the rough sweep reaches 14.4 dBm at +10 dBm of input (rf bench at tt, first sweep, by hand
from its log). The driver bias mirror now carries 30 uA.

## Short steps read a sagging bias as compression

Steps of 20 cycles were shorter than the recovery of the gate bus after each rise in drive: the
class-AB driver's drain falls as its mean current rises, the bus follows through the coupling cap,
and the recharge through Rb pulled V_G down by up to 0.1 V. The rough sweep therefore found
compression 6 dB early. Its steps now last 60 cycles.

## Small-signal reference taken during recovery

A small-signal step placed right after the top of the rough sweep read 8.0 dB of gain against 7.1
dB from the quiescent point, because the bias and the switch wells were still recovering. P1dB is
now referred to the small-signal step at the start of the RF part, straight after the quiescent
point.

## Time step too small above about +11.5 dBm of drive

At about +11.5 dBm of source power and above, ngspice stops with "Timestep too small" and names
the vddd source branch, at every option tried (rshunt, abstol and vntol, itl4 and gmin). The node
voltages stay smooth up to the stop and no device is outside its range, so the cause is not found
yet. The sweeps end 1 dB above the rough compression point, so corners that compress above about
+10.5 dBm of input cannot measure P1dB, and those rows stay in signoff/pending.

## A driver biased for gain moved P1dB below the limit

Biasing the driver slices for 9 to 10.6 dB of chain gain (5.9 to 8.2 mA of driver idle current)
put the chain's 1 dB point at 10 to 12 dBm at tt (hand runs of the macro schematic at held codes,
doc/attempts/gain-2.md). The stage alone loses 1.1 dB at 0.6 V of bus amplitude, and a driver near
class A no longer expands enough to make that up. The slices are now 240 um at the 40:1 bias ratio
(8.4 dB at tt), which keeps the chain's 1 dB point near 14 dBm.

## V_G took tens of nanoseconds to recover after a rise in drive

When the drive rises, the class-AB driver's mean current rises and its drain falls by up to 0.9 V.
The coupling cap carries that step onto the gate bus, and its charge of up to 9 pC must come back
through Rb from V_G, which can source only the DAC current of about 0.28 mA. V_G therefore sagged
by 40 to 70 mV and took 50 to 100 ns to recover, and the 20 pF on V_G slowed the recovery after a
fall in drive too. A stepped sweep upwards read the sag as compression: the rf bench at tt found
1 dB of compression at 10 dBm of output with rising 1 dB steps of 40 cycles, against 14 dBm once
the sweep came down from above compression. The driver's gate bias, fed through 10 kohm from a
bias diode at 30 uA, took as long to return after the gates' charge moved. V_G now carries 8 pF,
Rb is 250 ohm, the slices' gates are fed through 5 kohm from a diode at 120 uA, and every sweep
jumps once above its range with a long step and then falls.

With the extracted stage, hand runs at tt of one 2 dB rise and one 2 dB fall, logged every cycle,
showed that the bias settled with a time constant near 25 ns after a fall as well as after a rise:
V_G sagged from 0.88 to 0.56 V after the rise, the output came within 0.05 dB of settled only after
about 220 cycles, and 40 cycles after the fall it still read 0.5 dB high. The sweeps' 40-cycle
falls had therefore read P1dB about 0.35 dB low (14.14 against 14.49 dBm at tt with steps of 250
and 100 cycles). Doubling the DAC current and the replica read as much faster as an ideal current
beside them, and four times the current settled twice as fast again, but put the idle current at
19.2 to 20.2 mA over ten tt samples, against 20 mA, because the DAC dumps the current of every
bit that is low. The replica now runs at 3/40 of the stage's quiescent current instead of 1/40,
with DAC fingers of 0.5/1.55 um, which load pbias less than the first 0.5/4 um ones, and steering switches three
times as wide; a 0.5 dB step settles to 0.05 dB in about 60 cycles after a fall and a large step
in 150.

## The co-simulated logic slowed the RF transient

ngspice sets trtol to 1 in any deck with XSPICE devices, so with gear integration at reltol 1e-4
the RF steps fell to about 3 ps at full drive and the rf bench took over 10 minutes of one core.
The option that was to run the RF transient with trapezoidal integration at reltol 3e-4 stood in
the sourced script benches/drive.ngs, where ngspice ignores it, so until commit 8737295 every RF
transient ran with gear at reltol 1e-4 (see "Two small-signal gains that should agree differ by
0.28 dB"); the decks now set it in their own control sections.

With the extracted stage the rf bench took 11 minutes of one core at tt. ngspice's control variable
xtrtol overrides the forced trtol, and the RF transient, which starts after the logic is cut off,
now runs at the usual trtol of 7: in hand runs at tt the sweep's outputs moved by 0.02 dB and its RF
part ran 1.7 times faster (207 s against 120 s for the small signal and the compression sweep).

## DC sweep after the RF transient lost its operating point

The isolation bench's threshold sweep, run after the RF transient, stopped with "Transient op
failed, timestep too small" at tt. The sweep now runs straight after the trim, from the operating
point at the corner with the code held.

## Bias DAC fell from code 127 to 128 at low supply

At 2.3 V and 105 C the bit-7 steering switch (4/0.45 um, 206 uA) dropped 0.97 V, because its bulk is
vdd and body effect leaves it little overdrive with its source near 1.2 V; the bit-7 mirror, whose
saturation voltage is 0.44 V hot, was left 0.18 V short of it, and the quiescent current fell from
16.64 mA at code 127 to 15.04 mA at code 128. The steering and dump switches now carry about 6.5 uA
per um from bit 3 up (bit 7 at 32 um in four fingers); the switch drop is 0.35 V and every bit mirror
keeps at least 0.50 V over its saturation voltage at code 255, 2.3 V, -40 and 105 C, in ss and ff. The
dac bench sweeps all 256 codes at 2.3 V and both temperatures: no falling step at any of the five
corners (row dac_monotonic).

## Trim codes crowded at the bottom of the range

With I_unit at 275 uA the trim bench found codes from 12 (ff_hot) to 149 (ss_cold) over corners and
mismatch samples: the range had been placed for the review's estimate of code 213 at ss_cold, and
mismatch of the diode replica and the reference spreads the code by about 10 to 15 either side of the
corner's nominal. The PMOS reference mirror now has 20 unit fingers a side instead of 16, which
scales the fixed half and every bit by 0.8 without touching the law; the driver mirror went from 57
to 71 fingers to keep its 30 uA. The trim bench then finds 48 (ff_hot) to 190 (ss_cold) at the
nominal corners and 39 to 206 with ten samples at those two corners.

## Start-up read 0 us

The startup bench counted settling from the end of the 100 us ramp, by which time every bias node
had followed its supply, so it read 0 us. The post script now counts from the moment the last of
vdd_pa, vdd and vddd passes 90% of its final value for good (90 us in the bench), and the deck writes
the supplies beside the bias nodes; at tt the reference's pbias then settles 9.4 us after that moment.

## Trimmed quiescent current 8 to 10% off at ff_cold

The sense replica was one 60/0.45 um instance. The kit draws one channel-length error (3 nm sigma)
per instance whatever its finger count, and at L = 0.45 um a 3 nm error moves the current by 2.8% at
ff_cold through threshold roll-off, so the replica-to-segment ratio has a sigma of 3.9% there
(trimsplit, 30 samples) against 1.7% that the architecture's budget assumed. The worst trimmed
samples came to 8.3% (CI run of commit 9cbfb65) and 9.6% (ff_cold sample 1 after the DAC changes). The sense
replica's common-source device is now ten one-finger instances: the ratio sigma falls to 1.7% and
the worst trimmed sample at ff_cold to 3.6% (trim bench, ten samples at each corner, on a copy of
the power stage with only that change, doc/trim_budget.md).

## A dc sweep through the level shifters took minutes

The trimsplit bench first stepped the DAC through the macro's level shifters. Each shifter is a
latch, and flipping several at every point of a dc sweep needed gmin stepping at all 512 points, 3
minutes a run. The bench now keeps a copy of the top level whose bias block takes its bits from
bench sources (the level shifters stay, with their inputs held), in the same instance order so that
its mismatch samples match the trim bench's; a run takes 7 s.

## The planted start-up fault stopped the bench instead of failing it

With the start-up injector's gate grounded, the startup bench at ff_cold stopped at 8 us with a
time step too small on the vddd branch (CI run of commit 0b057de), and a run that stops is no catch,
so the fault run failed. The reference's nodes float at zero current, and a 5 ns maximum step
stopped as well. A 1e12 ohm node shunt in the bench lets the faulted ramp finish (settling 70 us
at ff_cold, against 20 us) and leaves the clean bench at its figure.

## The extracted cascode oscillated above the band

With the macro's benches on the extracted stage, the stability bench at tt read mu 0.992 at 9.4 GHz,
with |S22| of 1.008, where the schematic had read 1.46. Magic found 43 fF from each segment's drain
to its cascode node: the kit's generator draws a Metal2 stripe over 90% of every source and drain
column, so the cascode's drain stripes ran beside its source stripes and under the Metal3 plate of
its source. That capacitance across the cascode, with the node's capacitance to ground, closes a
Colpitts loop on the drain's coil. Removing it from the netlist by hand gave mu 1.105 at 10 GHz. The
common-source devices and cascodes now carry Metal2 stripes drawn in the script, over the drains'
upper half and the sources' lower half only; the coupling is 24 fF, and mu is 1.021 to 1.030 over
the five corners (stability bench, one run at each corner, extracted stage).

## Drive steps drifted off the cycle grid

benches/drive.ngs kept the end of each step as a time in a control variable, which holds six
digits, and added the next step to it. Over 1729 cycles the sines' starts moved 16 ps off the cycle
grid, so the stacked steps no longer added in phase and a long sweep's steps landed up to 1 dB off
their aim (found in the curves bench's first run). The step ends are now kept as a whole count of
cycles and each time is formed from it afresh.

## The rf bench ran past its time-out at ff_cold

In the clean-clone CI run of commit d8994d8, with other jobs loading the machine to 11, the rf
bench at ff_cold had not finished after its 20 minutes, so every rf row lacked that corner. The
sweep there climbed twice from a jump that started short of compression and fell in 0.5 dB steps
to 0.7 dB. The jump now starts 0.5 dB higher, falls are 1 dB while more than 2 dB compressed, the
sweep stops under 0.85 dB, and the rf and isolation benches get 30 minutes.

## Benches failed in a project path with capitals

A clean-clone CI run of commit 1e6f165 in a mktemp folder (/tmp/tmp.QsA27Fp8va) failed every bench
that sources a control script: ngspice lowers the case of a `set` line, so `set root = "$ROOT"`
named /tmp/tmp.qsa27fp8va, which does not exist. Every earlier CI clone had a lower-case path. The
decks now use `setcs`, which keeps the case; the stage and stability benches then ran at tt from
/tmp/CaseClone.

## The trim "at 27 C" ran at the corner's temperature

benches/trim_hold.ngs set `option temp=27` before the trim and the corner's temperature after it,
but ngspice ignores that option inside a sourced script, so the trim ran at the corner. In the CI
run of commit 22febec the nominal trims found code 122 at ss_hot and 196 at ss_cold, where one
process trimmed at 27 C must give one code, and every hot and cold figure of the rf, isolation,
stability and model benches was taken with a bias re-trimmed at the corner. The two changes of
temperature now stand in each deck's own control section around the sourced trim. The trim reads
its temperature and vdd from the circuit (a 1 kohm bench resistor of 1000 ppm/K fed by 1 mA) and
prints them as trim_temp_c and trim_vdd_v, and it ends the run, so that the bench prints no
figure, when the temperature is not within 0.5 C of 27. The tester's levels and the bridges'
follow a deck parameter, trim_vddd, which is 1.2 V in these decks. Hand runs of the iq_temp bench
at commit e44c25a then found code 162 at both ss_hot and ss_cold and 88 at both ff_hot and
ff_cold, each at trim_temp_c = 27, and the rf bench at ss_hot read run_temp_c = 105 in its RF part.

## Held-code quiescent current drifted with the reference

With the code of a true 27 C trim held, the stage's quiescent current followed the beta
multiplier's I0, which rose about 0.2%/K over its rppd resistor: -11% at -40 C to +17% at 105 C at
tt, and -15% to +14% in the slow process at 2.3 V (iq_temp bench, hand runs of commit e44c25a).
The supply added about 3.6% for 0.2 V. The degeneration is now rppd and rsil in series, about half
each, the NMOS pair is 4 um long, and the start-up pull-up's current returns into the degeneration
resistor once the reference runs, so that I0 falls with vdd as much as the stage's own current
rises. The held-code current then stays within 2.4% of 11 mA over -40 to 105 C at each corner's
supply (iq_temp bench at tt, ss_hot and ff_hot, hand runs on the bias change). Two tries failed on
the way. Stacked PMOS diodes to equalise the mirror's two sides need about 1.09 V of source-gate
voltage each at 8.6 uA, which put xnwide in triode at 2.5 V, so I0 halved and the code reached 255.
A cascoded replica was ruled out by hand, because its input sits about 0.8 V above V_G and the DAC's
bit mirrors would lose their headroom at 2.3 V. The driver's bias, mirrored from the same
reference, is now flat over temperature too, and the small-signal gain at ss_hot fell from 4.6 to
3.6 dB (rf bench at ss_hot, hand runs before and after).

## Held-code operating points did not converge in the iq_temp bench

The iq_temp bench's operating points at -25 C in the fast process, and at 65 C in one slow
mismatch sample, failed on floating nodes of the power stage and then stopped with a time step too
small in an isolated p-well's diode, so the bench printed no figure. A 1e12 ohm shunt at every node
(`.option rshunt=1e12`, as the startup bench has) lets each converge, and the converging runs gave
the same figures to four digits with it.

## RF transients saved every node

The trim ended its transient at a stop and then cleared it with `delete all`, which also clears the
deck's save list, so the RF transient after it saved every node of the macro. The trim's transient
now ends at 5.6 us without a stop.

## The compression sweep stopped short of the post's 1 dB point

With the new coil model and the present driver, the rf bench at ss_hot (run p1db5_ss_hot) printed
no P1dB. The deck steers the sweep by rms output, which holds the harmonics, and stopped falling
at 0.84 dB of compression by that measure, while the post's fundamental read 1.00 dB at the same
step, so the sweep had no point under 1 dB. The sweep now falls until it is under 0.6 dB, which
costs at most one 60-cycle step.

## A lower driver pull-up broke the driver's gate-drain row

A 25 ohm pull-up with 20 pF of coupling gave the driver enough headroom at 2.3 V (p1db 12.85 dBm,
and 13.13 dBm with the new coil, at ss_hot), but cost 0.9 dB of gain. The sweep then needs about
1 dB more input, the slice's gate swings further below ground while its drain reaches 2.7 V, and
the gate-drain peak at ff_hot rose from 2.61 V to 3.18 V against the card's 3.0 V (runs
p1db4_ff_hot and p1db6_ff_hot). The driver was left at 40 ohm (doc/attempts, p1db attempts 4 and 6).

## The planted start-up fault stopped applying

The clean-clone CI run of commit 629a2ae ended SIGNOFF FAIL, in 3343 s with helper runs beside it,
because the planted fault startup_injector_grounded is a patch against the bias block's lines and
its hunk no longer matched the flattened reference (patch exited with 1). Every row of that run
had its figure, and the two other planted faults were caught. The patch now follows the present
lines; applied to a copy, it held the reference off and the startup bench read 70 us at tt and
ff_cold against the row's 20 us (hand run of `signoff sim ... startup` on the patched copy).

## The isolation bench printed no stress figure at ff_hot after the driver change

With the 30 ohm driver the chain has less gain, and its four-segment 1 dB compression drive at
ff_hot rose from 10.25 to 12.21 dBm (rf bench, p1db attempt 7). At a maximum input power of 12 dBm
the isolation bench compressed four segments at ff_hot by only 0.73 dB, so, as written, it printed
no off-gate margin or stress figure there and those rows were unmeasured. The maximum input power
is now 13 dBm, which compressed four segments by 1.59 to 5.51 dB at the five corners.

## Without its clamps the 30 ohm driver missed p1db at ss_hot

A 30 ohm pull-up with 16 pF of coupling alone gave 12.79 dBm at ss_hot (rf bench on a copy without
the clamps), and the slice gate swung to -0.95 V at 13 dBm, taking its gate-drain to 2.74 V there.
The slices' gate clamps hold the low point at -0.43 V and lift the gate's mean by 0.30 V, which
gave 13.03 dBm (p1db attempt 7).

## `make model-curves` stopped with a type error

When the model bench began to read the trim's temperature with its code, bench_model.trim_code
returned both, and jiaseg/model_curves.py, which no test runs, still took the pair as the code: the
one- and two-segment block runs stopped at the bias include ('<=' between int and tuple) when the
curves were redrawn after p1db attempt 7. It now takes the code alone.

## The trim transient with ngspice's usual truncation tolerance hung

To shorten CI, the trim bench's transient was tried with xtrtol=7 in place of the trtol of 1 that
the co-simulated logic forces (trim bench at tt, ten samples, on a copy of commit a2142a3). It took
about half the points (4,600 against 8,300) and gave the same code and error in eight samples, but
samples 1 and 2 had not finished after 15 minutes. Not kept: the trim transients keep trtol 1.

## The model bench printed no figure at ff_hot after the driver change

The clean-clone CI run of commit a2142a3 ended SIGNOFF FAIL: model_p1db had no figure at ff_hot,
because the compiled model's sweep stopped at 11.9 dBm of input (inside the driver run's top step
of 12 dBm), while the 30 ohm driver moved ff_hot's compression drive to 12.21 dBm; the model's
sweep ended 0.83 dB compressed. The driver run now starts its falling steps at 14 dBm and the
model's sweep runs to 13.95 dBm, above every corner's compression drive and the maximum input power.

## The operating point failed at a crossing with the first clamp bias

The gate clamps' reference node vcl was fed 0.15 to 0.4 uA into a 120 um diode, which keeps it in
deep weak inversion. At the crossing ff_hot_low (ff, 2.3 V, 105 C, bcs passives, schematic stage)
the stability bench's operating point for one segment failed after gmin and source stepping
('Transient op failed, timestep too small'), and the S-parameters of that setting were taken at no
valid point. The 40 ohm driver and the 30 ohm driver without clamps converged there. The pull-up
now gives 0.6 to 1.5 uA (0.5/25 um, as the bias block's start-up pull-up) into a 480 um diode, so
vcl sits where it did, and every setting converged at all three crossings. The rf bench at ss_hot
(13.03 dBm) and the isolation bench at ff_hot (driver gate-drain 2.64 V) read as before (hand runs
on a copy of the change; doc/crossings.md).

## A rise of the sweep reads short of settled at ff_cold

With the sweep's new climb of 2 dB, P1dB at ff_cold moved from 17.33 to 17.44 dBm (clean-clone CI
runs of commits 874d0dd and 7774dd8) while every other corner stayed within 0.002 dB. At ff_cold the
sweep meets 8.58 dBm twice, and in both runs the step after a rise of 150 cycles read about 0.07 dB
less output than the step after a 0.5 dB fall of 60 cycles. A rise at ff_cold is therefore short of
settled by that much, more than the 0.05 dB that the settling bench gives at tt, and the two
readings share the interpolation near 1 dB. Not mended: ff_cold's P1dB lies 4.4 dB above its limit,
and ss_hot's sweep, where the margin is 0.03 dB, takes only falls after its jump.

## P1dB at ss_hot was met only through the sweep's short falls

The CI runs from commit 467f038 to d69d43a read P1dB at ss_hot as 13.03 dBm, met by 0.03 dB. A
copy of the settling bench held 2000 cycles after its jump and 800 after a 0.5 dB fall (by hand on
commit fd1f1d1, extracted stage, tt) showed that a fall held 60 cycles still reads 0.050 dB high,
and the post's 1 dB point lies between two falls. The rf bench at ss_hot with falls of 100 cycles
read 12.975 dBm, so the row is missed by about 0.03 dB, and the note above on ff_cold was the same
error seen from the other side. Fix: the rf and model benches hold their falls 120 cycles, and the
row p1db stands in signoff/pending with p1db attempt 8. Rb of 1 kohm would give about 0.1 dB more
but settles about three times slower, which CI's budget does not hold.

## A cascode in an isolated p-well on its source oscillated at the output

p1db attempt 9 first put each segment's cascode, 1.5 times wider, in an isolated p-well whose
p-well and ring were both tied to its source d. The stage alone compressed about 0.3 dB less at
13.3 dBm out at ss_hot than the same cascode on the substrate (stage compression bench, extracted
stage). But the cascode's drain junction then lies between the drain and d, about 50 fF beside the
31 fF of wiring, and with its gate held at RF ground this gives the drain a negative conductance
(about -omega^2 Cdd Cs / (2 gm), some -6 mS over four segments at 6 GHz). The stability bench on
the extracted stage read mu 0.955 to 0.985 at 5 to 7.5 GHz with four segments and in trim mode, at
all five corners; the schematic, without the wiring, read above 1.06. Grounding the cascode gates
harder (100 pF) made it worse (0.865 at 4.5 GHz), and 20 ohm in each cascode's gate restored mu
(1.015 at ss_cold) but gave back the 0.3 dB. Three side findings of the same variant:

- with the ring on vdd_pa instead of d, the p-well's junction to the ring loaded d with picofarads
  and the stage lost 3 dB of gain;
- with the sense cascode isolated in the same way, its d node (dr) sits near 0 V in mission mode and
  its ring's junction to the substrate forward-biased on the RF, so the rf bench stopped with
  'timestep too small' at the first drive step;
- with the segments isolated and the sense cascode on the substrate, the replica's common-source
  drain sat about 0.2 V below the segments', and the held quiescent current erred 3.7% at tt and
  4.9% at ss_hot (against 0.15% and 1.85% when both match).

Fix: the cascode stays on the substrate, 1.5 times wider, with its source and drain straps 2.4 um
apart and the drain bus clear of the source straps (28 fF from drain to d); the sense cascode keeps
its 1/16 ratio on the substrate. mu reads 1.022 to 1.025 at every corner (stability bench, hand
runs of p1db attempt 9).

## 13 dBm no longer reached full drive at ff_hot

With the 300 um common-source devices the four-segment gain falls 0.6 to 0.7 dB, and at ff_hot the
isolation bench's 13 dBm compressed four segments only 0.84 dB, so it printed no off-gate margin
and no stress figure there (hand run of p1db attempt 9). The maximum input power is now 14 dBm,
which compresses ff_hot 1.78 dB (its compression drive is 13.15 dBm in the CI run of commit
3009185), and every stress row holds there.

## The planted driver fault went uncaught at 14 dBm

At the new maximum input power the driver bench with the fault driver_load_long applied (100 ohm
pull-up) still swung the bus 0.600 to 0.740 V, above the row driver_bus_swing's 0.6 V, and the
clean-clone CI run of commit 7245757 ended SIGNOFF FAIL on the fault. The row's limit came from the
240 um stage's own 1 dB bus amplitude (0.56 to 0.58 V). The wider stage needs 0.65 to 0.68 V at
ff_cold, tt and ss_hot (stage_compression bench), so the limit is now 0.65 V, which the design
meets with 0.672 V at ss_cold and the fault misses at ss_cold and ss_hot.

## The reference run outlived the rf bench's time-out

The first rf reference run (gear, reltol 1e-4, trtol 1, every step 400 cycles) took some 25
minutes for its jump alone at ss_hot and was stopped by the rf bench's 30 minutes. The reference
is now a record bench of its own (rf_reference, 240 minutes) whose jump keeps 150 cycles.

## Constant transconductance cost P1dB at ss_hot

With the driver's new constant-transconductance bias and the 117 ohm loads, the four-segment gain
at ss_hot rose from 2.13 to 3.34 dB but P1dB there fell from 13.33 to 13.04 dBm, 0.04 dB of margin
(hand run of the rf bench at ss_hot, gain attempt 3). The cause is the chain's reliance on the
driver's expansion at ss_hot: a driver that runs 36% more current at a higher overdrive expands
less, so the chain reaches 1 dB nearer the stage's own compression. The fix was a lower pull-up,
98 ohm loads (24.9 ohm with the wiring), which gives back 0.5 dB of gain and holds P1dB at 13.43
dBm; the clamps, the gate-bias resistors and the loop resistor were run as alternatives and traded
worse (gain attempt 3).

## The driver bench outlived its five minutes

Once the driver bench trimmed at 27 C and held the code, its run at ss_cold on a machine running
nine other simulations had reached only the end of its small-signal step after 5 minutes and was
stopped; the whole run took 7 minutes. The bench now has 12 minutes.

## A driver reference that never started gave no figure

In the clean-clone CI run of commit f1cfbd8 the planted fault driver_reference_kick_grounded left
vdrv at zero at every corner, but the startup post read "still moving" on a node near 0 V at three
corners and printed no figure, so the fault run found no row that went from pass to fail, and
signoff failed it. The post already counted a main reference that never starts as unsettled for
the whole run; it now does the same when vdrv ends below 0.3 V (it runs at 0.72 to 0.87 V). The
same CI run lost the rf bench at ff_cold to its 30 minute time-out on a machine running seven
other simulations beside it; the rf bench now has 45 minutes.

## Two small-signal gains that should agree differ by 0.28 dB

The stability bench's |S21| at 2.45 GHz with four segments read 0.27 to 0.30 dB above the rf
bench's small-signal gain at -25 dBm at every corner (6.13 against 5.85 dB at tt in the clean-clone
CI run of commit a516d2e). The cause was the integration. benches/drive.ngs set trapezoidal steps
with `option`, but it is a sourced script and ngspice ignores an option there, so every RF
transient ran with the deck's gear at reltol 1e-4 in steps of up to 15 ps, 27 a cycle, and gear
damped the small-signal output: 5.847 dB against 6.132 dB from an AC analysis of the same deck at
the same operating point (hand runs at tt). Near compression the error control takes shorter
steps and the error fell under 0.01 dB, so the 1 dB point's reference read low and P1dB read high,
by 0.21 dB at the crossing ss_hot_bcs (13.18 against 12.97 dBm). The rf reference run shared the
fault (its gear option stood in the same script and its steps were the same 15 ps), so it showed
no difference. Each deck now sets the integration in its own control section; the small-signal
step runs alone at steps of up to 5 ps (0.010 dB under the AC gain at tt, 0.005 dB at 2.5 ps); and
the rf deck's own AC gain holds the transient's within 0.05 dB at every corner (row
gain_agreement: 0.0098 dB at tt and 0.0083 dB at ss_hot_bcs in hand runs of commit 8737295).

## Full drive in standby stopped the transient at ss_hot

On branch standby, not in CI yet: the standby bench's source at the maximum input power in
standby stopped ngspice with a time step too small on the vddd branch at ss_hot (and at ff_hot in
a transient of its own from the standby operating point), with trapezoidal and gear integration
and with 1e12 ohm shunts at every node. The cause was not found. The bench now drives the source
in standby at tt only, where the datasheet states the output, and runs the same transient with the
source at zero at the other corners, so the standby current and wake-up rows have a figure at
every corner (hand runs on that branch).

## P1dB missed at slow process with low-resistance passives

At ss, 2.3 V and 105 C with every passive at bcs, a crossing that the locked corners leave out, the
rf bench read P1dB 12.84 dBm against 13 dBm on commit d3cea70, while the locked ss_hot read 13.43.
The earlier crossing runs had left the rf bench out. The cause is the driver's
constant-transconductance reference, which follows the rppd corner. With the loads 18% lower it
raised the slices' current 36% to hold the gain, and at that overdrive the slices expand less, so
the chain compressed from lower drive. p1db attempt 10 (doc/attempts), a lower driver gm behind longer
loads and a weaker injector, with the gain given back by two coupling squares a slice, read 13.18
dBm in a hand run, but with the gear integration that ran until commit 8737295; with the
integration set where ngspice applies it, the crossing's row p1db_ss_hot_bcs read 12.97 dBm on
commit 8737295, still a miss. Shorter loads (attempt 11) met it by 0.06 dB at the floor of the row
driver_gm_hold. The fix is p1db attempt 12: slices 1.2 times wider at the same gm, so at 10% less
current and overdrive, with three coupling squares a slice; the crossing reads 13.32 dBm and ss_hot
13.47 dBm in hand runs, at 0.5 dB less gain.

## The maximum input power held only for a settled input

The datasheet rated 14 dBm of input and held every stress row there, in settled steps, with no
word on how fast the input may arrive. The isolation bench steps its drive within a cycle but reads
its peaks over the last 50 cycles of each step. An input that steps to 14 dBm within a few cycles
takes the driver slice's gate-drain past the card's 3.0 V at the fast corners, because the peak
comes before the gate clamps have lifted the slice gate's mean, and no bench reads that peak. The
datasheet now says that the stress rows are settled peaks and that the input must reach the
maximum over a ramp, whose length was not measured.

## The crossings claimed rows that were never run

doc/crossings.md said that every block works at the three crossings and that no row of the
specification misses there, while the rf bench had not run at any crossing. P1dB at ss_hot_bcs
missed 13 dBm (the note on P1dB at slow process with low-resistance passives). The document now
names each bench it ran, with the rf bench at all three crossings on commit a516d2e.

## Diffusions of the drawn stage beyond the latch-up tie spacing

The kit's layout rule LU.b bounds the space from any portion of N+ diffusion in the p-well to a
substrate tie at 20 um. The stage's substrate taps lay only under the vss bus, below the
common-source row, so the upper parts of the four cascodes, the sense cascode and both dummies lay
24.06 to 25.35 um from a tie. The kit's KLayout deck, and signoff with it, passed the layout,
because the deck flags a diffusion only when no tie lies within 20 um of any part of it. The fix
is a substrate tap row above the cascode row, strapped to the vss bus in Metal4 in the gaps
between the columns and past both dummies; `make stage-latchup` reads LU.a and LU.b for every
portion of a diffusion, and the planted fault substrate_taps_under_bus_only checks that it catches
the layout without the row.
