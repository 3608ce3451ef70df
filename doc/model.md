# Envelope model

jiaseg_pa (model/jiaseg_pa.va) is a Verilog-A envelope model of the whole RF path at 2.45 GHz,
from the 50 ohm source on rf_in to the 50 ohm load on rf_out. It maps the input amplitude to the
amplitude and phase of the output fundamental and to the supply current, with one parameter set
for each setting of one, two and four segments. It has no time dependence, so ngspice evaluates it
in a DC sweep of the input amplitude. `make model` compiles it with OpenVAF into
build/jiaseg_pa.osdi, which ngspice loads with `osdi`.

| Terminal or parameter | Meaning |
|---|---|
| V(ain, vss) | open-circuit peak volts A_in of the 50 ohm source (available power A_in^2 / 400 ohm) |
| V(aout, vss) | peak volts of the output fundamental on the 50 ohm load |
| V(phase, vss) | phase of the output against the source, in degrees |
| I(vsup, vss) | supply current drawn by the chain |
| segments | instance parameter, 1, 2 or 4 |

## Equations

The driver and the stage each have a Rapp curve whose linear gain may expand before it
compresses. Both are class AB, and the driver's bus swing rises about 0.6 dB above its small-signal
gain before it clips, which a plain Rapp curve cannot follow. With e = 0 the curve is Rapp's.

```
x_bus = G_d A_in (1 + e_d A_in^2)                          driver, source to gate bus
A_bus = x_bus / (1 + (x_bus / A_sat,d)^(2 p_d))^(1 / (2 p_d))
x_out = G_s A_bus (1 + e_s A_bus^2)                        stage and match, bus to load
A_out = x_out / (1 + (x_out / A_sat,s)^(2 p_s))^(1 / (2 p_s))
phi   = phi_0 + phi_1 A_in^2 + phi_2 A_in^4                output phase, degrees
I     = I_0 + k_1 A_out + k_2 A_out^2                      supply current
```

The parameters carry the setting as a suffix (g_driver_4, sat_stage_2, k2_1 and so on).

## Fit

Every parameter comes from two short block runs at the corner of the run, neither of which uses
the macro's compression sweep. Both bias the driver and the stage as the macro does after its
trim. The bias block runs in mission mode, with the code that the macro's trim at 27 C found held
on its bit lines, at the corner's temperature and supplies. The model bench therefore runs the
macro first and reads the code from its log.

- Driver run (benches/model_driver.sp). The driver is driven from 50 ohm and loaded by the stage
  with the setting's segments on, the match and 50 ohm. The run gives the bus amplitude and phase
  against the source, and the vdd current.
- Stage run (benches/model_stage.sp). The stage, match and 50 ohm are driven through the driver's
  output impedance: 27.4 ohm, the four slice loads in parallel with their wiring, and the 16 pF
  coupling cap. The run gives the output amplitude and phase against the bus, and the vdd_pa
  current.

Both runs use the stepped source of the macro's benches (benches/drive.inc), one ngspice thread
each, in benches/model_steps.ngs: a small-signal step of 40 cycles, a jump to the top for 150
cycles, and falling steps of 60 cycles for a fall of up to 0.7 dB, 100 up to 2.5 dB and 150
beyond, read over their last 10 (20 for the small-signal step). The driver steps from -25 dBm and
then from 14 down to 2 dBm. The stage steps from -30 dBm, so that its bus amplitude lies below the
driver's at every corner, and then from 14 down to 2 dBm.

jiaseg/envelope.py fits each Rapp curve by least squares on the error in dB. It then chains the
two runs. At each step of the driver run the stage's phase and current are interpolated at that
step's bus amplitude, and added to the driver's, and the output amplitude comes from the stage
fit. The phase polynomial is fitted against A_in^2 and the current polynomial against A_out. The
fit fails when the driver's bus amplitudes fall outside the range of the stage run.

A first cut biased both runs with replica diodes, as the stage bench does: a fortieth of the four
segments at a fortieth of the 11 mA target, and a tenth of a driver slice at the 120 uA of the
bias block's driver mirror. It met model_p1db at tt, ss_hot, ss_cold and ff_cold, but missed it
at ff_hot by 0.784 dB, with the model above the macro. The diodes hold the quiescent current at
its target at every temperature, while the held code lets it drift. With the bias block at the
held code the error at ff_hot is 0.208 dB (Results).

The stage's AM-AM is taken from the stage run, not from the bus and output of the driver run. In
a hand run at tt the stage inside the driver run gave about 1 dB more output at 4 dBm of drive
for the same bus fundamental, most likely because the driver's harmonics on the bus add to the
stage's fundamental. With the stage fitted from the driver run itself, the model came out 0.34 dB
above the macro's P1dB, and 0.04 dB below it with the stage run (diode-biased hand runs at tt,
with more and longer steps than the bench's).

## Model bench

The model bench (`signoff sim signoff/jiaseg.toml model --corner CORNER`, jiaseg/bench_model.py)
runs the two block runs for four segments, fits them, and sweeps the compiled model in steps of
0.5 mV from -25 dBm to 3.15 V (13.95 dBm), inside the driver run's top step of 14 dBm and above
every corner's compression drive (12.21 dBm at ff_hot is the highest). It then runs the macro's
four-segment sweep as the rf bench does (benches/model_macro.sp): the trim at 27 C and 2.5 V, the held code at the corner, benches/trim_hold.ngs and benches/compression.ngs. Both
P1dB figures are reduced by the rf bench's code and definition, 1 dB below the gain at -25 dBm.
The bench prints:

| Figure | Meaning |
|---|---|
| model_p1db_dbm | output P1dB of the fitted model |
| transistor_p1db_dbm | output P1dB of the macro |
| p1db_error_db | magnitude of the difference, judged by the row model_p1db (at most 0.7 dB) |
| fit_error_db | largest error of the two Rapp fits at a step |
| held_code | code of the macro's trim, held in the block runs |

The bench exits non-zero when an ngspice run exits non-zero or prints an error, when a waveform
file is missing or garbled, or when a fit or a P1dB cannot be made. It fits four segments only,
because the row compares four segments. The fitted card is left in the run folder as
jiaseg_pa.model.

## Results

The table below is from the first cut of the bench, with the replica bias at 1/40 of the stage's
current; the CI figures with the present bias are in the README. We ran the model bench by itself
at every corner in the work tree, each with
`signoff sim signoff/jiaseg.toml model --corner CORNER --out DIR`, on the extracted power stage
and with the bench of commit b1cafeb. The tt row is the run that `make model-curves` starts. The
run times are wall-clock times of one core on a shared machine, with one other of our runs
beside each. The last column is the first cut with diode-biased block runs (commits 4dbd86c to
45ef86c, whose model sweep went on to 3 V at first, above every P1dB).

| Corner | Held code | Model P1dB (dBm) | Transistor P1dB (dBm) | p1db_error_db | fit_error_db | Run time | First cut p1db_error_db |
|---|---|---|---|---|---|---|---|
| tt | 111 | 14.476 | 14.268 | 0.208 | 0.097 | 7 min 48 s | 0.155 |
| ss_hot | 106 | 11.301 | 11.714 | 0.413 | 0.084 | 8 min 34 s | 0.260 |
| ss_cold | 177 | 14.302 | 14.178 | 0.123 | 0.118 | 8 min 0 s | 0.594 |
| ff_hot | 52 | 14.169 | 13.961 | 0.208 | 0.089 | 6 min 1 s | 0.784 |
| ff_cold | 102 | 15.870 | 15.490 | 0.380 | 0.130 | 7 min 36 s | 0.022 |

The row model_p1db is met at every corner. The block runs take about 50 s each at tt, and the
macro's trim and sweep about 5 minutes, so the bench runs past its budget of 6 minutes at tt by
one to two minutes on this machine. The macro's part cannot be shortened without departing from
the rf bench's sweep.

## Curves

![AM-AM, AM-PM and supply current of the model](model_curves.png)

`make model-curves` runs the model bench at tt into build/model_curves, then the one- and
two-segment block runs in the same folder with the same held code, fits all three settings and draws
the model's curves (jiaseg/model_curves.py). The plot above was drawn by `make model-curves` on a
work tree at commit a516d2e with its circuit and benches, the driver of p1db attempt 10 (model P1dB
16.10 dBm against 16.38 dBm from the macro, an error of 0.28 dB). Its RF steps ran with the gear
integration that commit 8737295 replaced, which read the small-signal gains about 0.28 dB low; it
has not been drawn again since. It held code 120 and printed:

| Segments | Gain (dB) | P1dB (dBm) | Phase change at P1dB (deg) | Idle current (mA) | Current at P1dB (mA) |
|---|---|---|---|---|---|
| 1 | -2.21 | 9.40 | 15.10 | 11.12 | 65.31 |
| 2 | 2.36 | 13.27 | 9.39 | 13.95 | 77.12 |
| 4 | 5.77 | 16.10 | 8.77 | 19.72 | 91.21 |

The gain is that at -25 dBm, and the currents are those of vdd and vdd_pa together, with the bias
block's. Only the four-segment figures are compared with the macro.

## Planted fault

The fault driver_load_long (tests/faults/driver_load_long.patch) draws the rppd load of every
driver slice 30 um long in place of its length, so the slices pull the bus up through about
100 ohm. Its runs below were made with the 40 ohm driver (12 um loads). With the 30 ohm driver of
p1db attempt 7 (8.9 um loads, gate clamps) the patch was applied again to a copy of commit
a2142a3's tree and the rf bench at tt read function_tt 12.11 dBm against 13, and to a copy of commit
7774dd8's tree, where the model bench at tt moved the model's P1dB by 4.13 dB (last two rows). The
earlier runs applied it to a copy of the work tree and ran the rf bench and the model bench there at
tt, the model bench first at commit 4dbd86c (diode-biased block runs) and again at commit b1cafeb.

| Run at tt | Model P1dB (dBm) | Transistor P1dB (dBm) | p1db_error_db |
|---|---|---|---|
| as designed, b1cafeb | 14.476 | 14.268 | 0.208 |
| driver_load_long, 4dbd86c | 10.919 | 11.858 | 0.938 |
| driver_load_long, b1cafeb | 10.802 | 11.858 | 1.056 |
| as designed, 7774dd8 (CI run) | 15.562 | 15.864 | 0.302 |
| driver_load_long, 7774dd8 | 11.434 | 12.112 | 0.678 |

The rf bench put function_tt at 11.86 dBm against its limit of 13 dBm, and this was the row that
the fault entry named until commit 874d0dd. The entry now names driver_bus_swing, whose driver
bench runs in about a minute a corner: the long loads clip the bus at 0.30 to 0.42 V against the
row's 0.6 V (CI run of commit 7774dd8), where the rf bench took eight minutes at tt. The model bench
missed model_p1db as well, with the model below the macro. We did not take this difference apart.
The weaker pull-up leaves more harmonics on the bus, so the effect described under Fit is the
likely cause.
