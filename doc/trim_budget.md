# iq_trimmed: error budget of the trimmed quiescent current

The trim sets the DAC so that the sense replica's current, through its rsil, matches iref_trim
(11 mA / 16) through the matched rsil; the comparator decides, and the successive-approximation
search keeps a bit while the replica current is below the target. The four segments then carry 16
times the sense replica's current, give or take these terms. The diode replica that the DAC feeds
does not enter the trimmed error: the loop measures the sense replica, so the diode replica's
mismatch moves only the code (and the untrimmed error).

The budget below was worked on the earlier bias (replica at 1/40 of the stage's current, rppd-only
reference). The section "Rerun on the flattened bias" at the end gives the same runs on the present
bias; the terms and their sizes stand.

Figures are one sigma unless marked. "By hand" uses the kit's mismatch cards
(sg13g2_moshv_mismatch.lib: delvto 7 mV um / sqrt(W L), factuo 0.5% um / sqrt(W L), and dl and dw
of 3 nm per instance, whatever its width and finger count; rsil: smm_rsh 1.2%) and the
sensitivities of one 60/0.45 um sg13_hv_nmos at 687.5 uA and Vds 1.62 V (gm/Id 8.3 /V at ff_cold,
7.0 /V at tt; a 3 nm longer channel carries 2.8% less current at ff_cold, 2.0% at tt).

The runs are `signoff sim signoff/jiaseg.toml BENCH --corner C [--samples N]`, all on the
schematic. The trimsplit bench (benches/trim_split.sp) takes the trim apart without the logic: a dc
sweep of every code in trim mode gives the code at which the comparator's input crosses zero
(unquantised, ideal comparator), a sweep in mission mode gives the quiescent current there, and a
probe current through each rsil gives their ratio. Its mismatch samples draw the same devices as the
trim bench's samples of the same number (iq_mid agrees to 0.02%), so a trim run's code against
trimsplit's crossing gives the comparator's and the search's share.

| Term | By hand | From a run |
|---|---|---|
| Sense replica (60/0.45, one instance) against the four segments (240/0.45 each) | L: 2.8% for the replica, 1.4% for the mean of four segments; Vt: 1.1% and 0.3%; total 3.3% at ff_cold, 2.4% at tt | trimsplit, 30 samples: ratio_error_pct sigma 3.93%, mean +0.70%, worst -7.87 and +8.56% at ff_cold; sigma 2.79%, worst 6.29% at tt |
| The same, sense replica drawn as ten one-finger 6/0.45 instances (power-stage change, below) | L: 0.9% for the replica; total 2.0% at ff_cold | trimsplit at ff_cold, 30 samples, power stage with only this change: sigma 1.69%, worst 3.33% |
| The same, and each segment as four 60/0.45 instances | total 1.6% at ff_cold | same: sigma 1.35%, worst 2.61% |
| Comparator offset | input pair 24/1 um: 2.0 mV; against a sense drop of 0.34 V (ff_cold) to 0.71 V (ss_hot), 0.6% to 0.3% | trim against trimsplit at ff_cold, 10 samples: found code less crossing -3.5 to +1.0 codes, that is the comparator and search -6.2 to +1.7 mV, -1.7 to +0.5% of current (mean -0.5%) |
| DAC step (quantisation) | the search ends at the code below the crossing: 0 to -1 LSB, mean -0.5 LSB; 1 LSB = 1.5/256 of I_unit over I_DAC | trimsplit, nominal: iq_step_pct 0.34% (ss_cold, code 190) to 0.69% (ff_hot, code 48), 0.50% at ff_cold |
| Drain voltage, sense replica against segments | sense drain 0.34 to 0.71 V below vdd, segments' drain at vdd_pa less about 0.08 V in the coil; the cascodes hold the lower devices' Vds within 8 to 20 mV, about 0.2% | trimsplit, nominal, five corners: ratio_error_pct +0.14% (ff_cold) to +0.29% (ss_hot), systematic; lower-device Vds 1.619 against 1.627 V at ff_cold |
| rsil matching (xrsense, xrref: 2 by 209 um effective) | smm_rsh over 420 um2: 0.06% each, 0.08% for the pair | trimsplit, 30 samples: rsil_error_pct sigma 0.092%, worst 0.20% |
| Layout (drawn core) | 1% in the architecture's budget | not run: the core is not drawn yet |

Root sum square at ff_cold with the power stage as it stands: about 4.0% sigma, and the trim bench
at ff_cold (10 samples, commit 54afd6a) gives iq_error_pct up to 9.59% (sample 1: sense replica
-7.88%, search -1.71%). Ten samples at each of five corners put the worst of fifty at about 2.5
sigma, so the 10% limit has no margin. The architecture's line (replica mismatch 5% at three sigma)
assumed area scaling only; the kit's L mismatch is one draw per instance and does not shrink with
the replica's ten fingers, and at L = 0.45 um the threshold roll-off makes a 3 nm error worth 2.8%
of current at ff_cold.

## The 8.3% sample at ff_cold

The last full run's worst sample (ff_cold sample 3, 8.3%) was made before commit 1c37292, which
added the series switches' well resistors to the power stage and so changed the order of the
mismatch draws; at 1c37292 and after, the same seeds give other samples. Trimsplit at ff_cold on
commit 01f7c5c (10 samples) gives sample 3 a sense-replica ratio error of -7.48% and a crossing at
code 42.1, where one DAC step is 0.69%: with the search's usual -0.5 to -1.5% it ends near -8.3%. The
same term makes the worst samples after the DAC changes of this branch: -7.88% (sample 1) and
+8.56% (sample 2) at ff_cold. The cause is the sense replica's channel-length mismatch, not the
comparator, the DAC or the drain voltage.

## Fix

The sense replica's common-source device (60/0.45 um) is now ten one-finger instances of
6/0.45 um in spice/jiaseg_power_stage.spice, all with drain dr, gate gbus and source vss, each with
its own draw, which is what the extraction of ten separate devices gives. In the drawn core they sit
through the middle of the array beside the segments' fingers. The cascode copy stays one device:
its mismatch moves the lower device's Vds by a few millivolts. Splitting each segment into four
instances of 60/0.45 um as well would take the ratio sigma at ff_cold from 1.69% to 1.35%, at some
drain capacitance from the extra diffusion ends; it is not done.

Check on the bias block of commit 979af7f with only that change to the power stage; trim bench, 10 mismatch samples at each corner, schematic, -j 2:

| Corner | Codes found | iq_error_pct, worst sample | The stage as it stands (commit 54afd6a): worst, codes |
|---|---|---|---|
| tt | 94..119 | 2.54% (sample 8) | 6.56% (codes 96..120) |
| ss_hot | 100..121 | 2.01% | 4.25% (codes 102..121) |
| ss_cold | 166..205 | 2.62% | 5.85% (codes 169..206) |
| ff_hot | 37..52 | 2.97% (sample 6) | 6.70% (codes 39..53) |
| ff_cold | 74..101 | 3.62% (sample 6) | 9.59% (codes 77..103) |

The added instances change the order of the mismatch draws, so these samples are not those of the
right-hand column; compare the spreads. The worst of fifty samples is then 3.6%, inside the aim of
6% with room for the 1% of layout in the budget.

## Rerun on the flattened bias

The trimsplit bench at every corner (nominal) and the trim and trimsplit benches at ff_cold with
ten mismatch samples were rerun on commit 7feb1de, which has the flattened reference, the replica
at 3/40, the trim at 27 C in fact and the primed co-simulation, with the extracted power stage
(`signoff sim signoff/jiaseg.toml trimsplit --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`
and `signoff sim signoff/jiaseg.toml trimsplit trim --corner ff_cold --samples 10`).

| Corner, nominal | Crossing code | ratio_error_pct | iq_step_pct | Quiescent current at code 128 |
|---|---|---|---|---|
| tt | 124.2 | +0.20% | 0.44% | 11.21 mA |
| ss_hot | 167.8 | +0.29% | 0.37% | 9.39 mA |
| ss_cold | 166.1 | +0.18% | 0.38% | 9.44 mA |
| ff_hot | 76.5 | +0.21% | 0.57% | 14.20 mA |
| ff_cold | 76.6 | +0.14% | 0.55% | 14.11 mA |

The reference is now nearly flat over temperature, so the hot and cold crossings of one process
lie within two codes of each other, where the rppd-only reference put them 60 to 90 codes apart.

At ff_cold over ten samples the trim found codes 66 to 89 and the worst iq_error_pct was 6.92%
(sample 9). Trimsplit gives that sample a sense-replica ratio error of +7.07% and a crossing at code
78.2, against the found code 78, so the comparator and the search took none of it. Over the ten
samples the found code lies 0.4 codes above to 3.4 codes below the crossing. The worst term is still
the sense replica's channel-length draw against the segments', as above; the new devices of the
reference changed the order of the mismatch draws, so these samples are not those of the earlier
tables. The 10% limit is met with 3.1% to spare at this corner.
