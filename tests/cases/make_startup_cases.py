"""Writes the startup bench's test inputs in ngspice wrdata form (time before every vector).

Columns, as benches/startup.sp writes them: vg, pbias, vdrv, degeneration, vdd_pa, vdd, vddd.
Run from the project's root: build/venv/bin/python tests/cases/make_startup_cases.py
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
# 2 us steps, and 0.1 us from 86 to 128 us where the supplies come up and vg settles
TIME = np.unique(np.round(np.concatenate([np.arange(0, 200.0001e-6, 2e-6),
                                          np.arange(86e-6, 128.0001e-6, 0.1e-6)]), 12))


def ramp(start, stop, final):
    return final * np.clip((TIME - start) / (stop - start), 0.0, 1.0)


def rising(start, tau, final):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def write(name, supplies, vg_start):
    vectors = [
        rising(vg_start, 2e-6, 0.9),             # vg: 1% band left at vg_start + 2 us ln 100
        1.2 * (1 - np.exp(-TIME / 5e-6)),        # pbias: settled long before the supplies are up
        rising(vg_start - 4e-6, 1e-6, 0.8),      # vdrv: 1% band left at vg_start - 4 us + 1 us ln 100
        np.minimum(TIME / 50e-6, 1.0) * 0.13,    # degeneration: a running reference
    ] + supplies
    columns = []
    for vector in vectors:
        columns += [TIME, vector]
    np.savetxt(os.path.join(HERE, name), np.column_stack(columns), fmt="%.6e")


# every supply ramps over 0 to 100 us, so all pass 90% at 90 us; vg settles at 104.21 us
write("startup_known.txt", [ramp(0, 100e-6, 2.5), ramp(0, 100e-6, 2.5), ramp(0, 100e-6, 1.2)], 95e-6)
# vddd last: up at 110 us (ramp 20 to 120 us), vdd_pa and vdd at 90 us; vg settles at 124.21 us
write("startup_vddd_last.txt", [ramp(0, 100e-6, 2.5), ramp(0, 100e-6, 2.5), ramp(20e-6, 120e-6, 1.2)],
      115e-6)
# vdd last: up at 110 us, vdd_pa at 100 us, vddd at 90 us; vg settles at 124.21 us
write("startup_vdd_last.txt", [ramp(10e-6, 110e-6, 2.5), ramp(20e-6, 120e-6, 2.5), ramp(0, 100e-6, 1.2)],
      115e-6)

# garbled: the known case cut off in the middle of a row, with a word in a number field
with open(os.path.join(HERE, "startup_known.txt")) as known:
    rows = known.read().splitlines()[:300]
fields = rows[-1].split()
fields[3] = "1.2e-0x"
rows[-1] = " ".join(fields[:9])
with open(os.path.join(HERE, "startup_garbled.txt"), "w") as garbled:
    garbled.write("\n".join(rows) + "\n")
