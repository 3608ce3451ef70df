# Trim reproducibility under co-simulation

The trim logic runs in the benches as a Verilator model inside ngspice's d_cosim code model, built
by ngspice's vlnggen script. Digital bridges link it to the macro. The search takes its eight
decisions on the falling clock edges from 1.0 to 4.5 us, stores its code at 5.25 us, and the decks
read the code at 5.5 us (benches that trim at 27 C) or 6.6 us (trim bench).

The stability bench at ss_cold trimmed to different codes in clean clones of one commit (196 in
most, 125 and 69 in two), with logs equal up to the code bits. This note gives the cause,
the work-round in the co-simulation shell, and a record of the trim bench after the change.

## Cause

- d_cosim keeps the value it last sent on each output in XSPICE event storage, and sends a new
  value only when it differs from that record. Its initialisation asks cm_event_alloc for the
  inputs' record first and the outputs' record second. The second request grows the block with
  realloc, and nothing sets the grown part, so the outputs' record starts as whatever the heap
  held.
- The Verilator shim of vlnggen keeps its own record of the outputs, starting at 0, and reports
  only changes. The first value d_cosim ever sees of an output is therefore its first 1.
- When the stale record of an output happens to read {ONE, STRONG}, that first 1 is dropped. The
  node stays at 0 V, the level d_cosim gives its outputs at initialisation, until the output falls
  and rises again. A segment enable with seg_sel fixed never does so.

valgrind's memcheck on a logic-only deck reports two conditional jumps in digital.cm on values
created by realloc, called from the code model's initialisation (ngspice and digital.cm are
stripped, so the stack has no names).

We did not reproduce a wrong code with the old shell in an ordinary environment. Six copies of the
trim bench's deck at ss_cold with the old shell (as signoff wrote it, three longer paths to the
logic's library, MALLOC_PERTURB_=165, one extra environment variable of 100,000 characters) all
trimmed to 210, with the segment enables at vddd from the start. We did not rerun the old stability
bench. We forced the fault instead, by preloading a realloc that fills grown memory with
{ONE, STRONG}. The first output (dac_code[7]) was not affected, which fits its record lying in the
zeroed end of the first allocation.

| Deck at ss_cold | Heap | trim_code | trim_done | Logic nodes |
|---|---|---|---|---|
| old shell | as it comes | 210 | 1 | as the logic drives them |
| old shell | grown memory filled | 0 | 0 | all but dac7 held at 0 V |
| new shell | grown memory filled | 210 | 1 | 24 of 24 reached both levels |

## Work-round

The co-simulation shell (rtl/jiaseg_trim_cosim.sv) takes two more bench inputs. The product's RTL
is unchanged.

| Input | Bit | Function |
|---|---|---|
| prime | inputs[15] | high: every output follows prime_level |
| prime_level | inputs[14] | level of every output while prime is high |

The tester (benches/tester.inc) drives them at the bridge's levels.

| Time | prime | prime_level | Outputs |
|---|---|---|---|
| 0 to 40 ns | 1 | 0 | all 0 (never sent, the shim's record is 0) |
| 40 to 80 ns | 1 | 1 | all 1 (each may be dropped) |
| 80 to 120 ns | 1 | 0 | all 0 (always sent) |
| 120 to 160 ns | 1 | 1 | all 1 (always sent) |
| 160 to 200 ns | 1 | 0 | all 0 (always sent) |
| from 200 ns | 0 | 0 | the product's outputs |

After the low phase at 80 ns the record equals the true value of every output, so every later
change is sent. The second high phase is there for the check below: a check at the end of the
first one would fail whenever a 1 was dropped. prime falls with reset release at 200 ns, before
the first clock edge at 250 ns, so the trim's timing is unchanged (code stored at 5.25 us).

benches/logic_check.ngs is sourced right after the trim transient of the trim bench and of
benches/trim_hold.ngs. It reads the 24 bridged nodes (logic0 to logic13, code_out0 to code_out7,
trim_done, trim_fault) at 155 ns and 195 ns against 90% and 10% of the bridges' high level (trim_vddd), prints
logic_nodes_reached, and ends the run with exit status 1, before any figure, when a node missed a
level or a measure failed. The decks save the logic nodes for it.

We checked on a logic-only deck that the check fails. With a single high phase and the forced heap
it counted 1 of 24 and ended ngspice with status 1. Without the corner's vddd it counted 0 and did
the same.

The startup bench keeps its reset low until 100.1 us. It primes at 40 to 200 ns with the supplies
near 0 V, and the product's outputs take over at 200 ns as before. It settles in 9.442 us at tt,
the figure of the datasheet. The trimsplit bench holds the logic pins with sources and does not
include the tester.

## Record at ss_cold

Ten runs of `signoff sim signoff/jiaseg.toml trim --corner ss_cold --samples 0 --out
build/repro/rN -j 1`, nominal, on commit 7feb1de (the flattened bias reference and the primed
shell). Runs r1 to r5 were started together in the background, and r6 to r10 by hand beside them,
so that up to ten ngspice runs shared the 8 cores.

| Run | Started | Environment | logic_nodes_reached | trim_code |
|---|---|---|---|---|
| r1 to r5 | five together in the background | as it comes | 24 | 166 |
| r6 | by hand, with r1 to r5 | one extra variable of 1,000 characters | 24 | 166 |
| r7 | by hand, with r1 to r5 | one extra variable of 100,000 characters | 24 | 166 |
| r8 | by hand, with r1 to r5 | MALLOC_PERTURB_=165 | 24 | 166 |
| r9 | by hand | 200 extra variables of 37 characters | 24 | 166 |
| r10 | by hand | an environment of six variables and an empty HOME | 24 | 166 |

Every run gave iq_error_pct = 0.133 and idd_ma = 18.005. An earlier set of ten runs on commit
06e0033, with the rppd-only reference, gave code 210 in every run, with the same kinds of start
and environment.

## Settling and overdrive at ss_cold

These figures were taken on commit 06e0033, with the rppd-only reference, where the trim at ss_cold
found code 210. A copy of the trim bench's deck in the run folder (build/runs/hand/new_plain) saved the sense node
(xdut.sense, the bias block's sense), the reference (iref_trim, the bias block's ref), the
comparator's strobe and its output, at -40 C, vdd 2.3 V and vddd 1.08 V. It trimmed to 210 as the
ten runs did. The DAC changes on the rising clock edge, and the comparator strobes 250 ns later.

| Decision | Strobe | Overdrive, iref_trim less sense | Decision | Sense moves after the strobe, to the next edge |
|---|---|---|---|---|
| bit 3 | 3.0 us | +8.370 mV | clear | -0.002 mV |
| bit 2 | 3.5 us | +2.657 mV | clear | -0.031 mV |
| bit 1 | 4.0 us | -0.225 mV | keep | -0.028 mV |
| bit 0 | 4.5 us | +1.200 mV | clear | -0.018 mV |

- One LSB moves the sense node by 1.435 mV here, so the smallest overdrive (bit 1) is 0.16 LSB.
- After the DAC step at 4.25 us, the sense node is within 10% of an LSB of its settled value from
  20 ns on, and within 1% from 49 ns on.
- The strobe kicks the sense node by up to 18 mV, and it returns before the next edge. What is left
  to settle at a strobe is at most 0.031 mV, 2% of an LSB, over the last four decisions.

## Extracted netlist

Magic writes the power stage's 896 extracted capacitors in another order, under other numbers, in
each build. layout/extract.py now writes each capacitor with its nets in name order, sorts them by
nets and value, and numbers them afresh. Two builds from scratch (`make layout extract`) gave the
same netlist byte for byte. The GDS files of the two builds differ, which we did not look into.
