"""Writes the latch-up spacing check's test layouts (layout/latchup.py) as GDS files into a folder.

Layers as the kit's: Activ 1/0, pSD 14/0, NWell 31/0, Metal1 8/0. Lengths in um; every diffusion
and tie is 1 um high, at y = 0.

Run with a Python that has the klayout module: $PYTHON_EXE tests/cases/latchup_cases.py DIR
"""
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)

# name: list of (layer, x1, y1, x2, y2)
CASES = {
    # N+ 40 um long, one substrate tie at its left end: 41 um from its right end. The kit's deck
    # passes it, as the tie touches the grown diffusion.
    "nfet_one_tie": [(ACTIV, 0, 0, 40, 1), (ACTIV, -2, 0, -1, 1), (PSD, -2.1, -0.1, -0.9, 1.1)],
    # N+ 36 um long with a tie at each end: its middle lies 19 um from both.
    "nfet_two_ties": [(ACTIV, 0, 0, 36, 1), (ACTIV, -2, 0, -1, 1), (PSD, -2.1, -0.1, -0.9, 1.1),
                      (ACTIV, 37, 0, 38, 1), (PSD, 36.9, -0.1, 38.1, 1.1)],
    # The far end 19.9 um and 20.1 um from the tie.
    "nfet_inside_limit": [(ACTIV, 0, 0, 19.9, 1), (ACTIV, -1, 0, 0, 1), (PSD, -1.1, -0.1, -0.05, 1.1)],
    "nfet_past_limit": [(ACTIV, 0, 0, 20.1, 1), (ACTIV, -1, 0, 0, 1), (PSD, -1.1, -0.1, -0.05, 1.1)],
    # P+ 30 um long in an NWell with an n-tie 2 um from its left end: 32 um from its right end;
    # a substrate tie outside the well.
    "pfet_far_from_ntap": [(NWELL, -5, -5, 40, 6), (ACTIV, 5, 0, 35, 1), (PSD, 4.9, -0.1, 35.1, 1.1),
                           (ACTIV, 2, 0, 3, 1), (ACTIV, 50, 0, 51, 1), (PSD, 49.9, -0.1, 51.1, 1.1)],
    # No diffusion at all.
    "metal_only": [(METAL1, 0, 0, 10, 1)],
}


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (number, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder, name, shapes)


if __name__ == "__main__":
    main(sys.argv[1])
