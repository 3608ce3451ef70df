"""The kit's latch-up spacing rules read for every portion of a diffusion, on a drawn cell.

The kit's layout rules (section 7.2, Latch-up) bound the space from any portion of a device's
diffusion to a well tie:

- LU.a: any portion of P+Activ inside NWell to an nSD-NWell tie, at most 20.0 um;
- LU.b: any portion of N+Activ inside PWell to a pSD-PWell (substrate) tie, at most 20.0 um.

The kit's KLayout deck flags a diffusion only when no tie at all lies within the distance of it
(not_interacting), so a long device with a tie near one end passes it however far its other end
lies. This script takes every portion: it grows the ties by a disc of the limit's radius and
reports each piece of diffusion left outside, with the farthest distance of any of its points
from a tie, found by bisection on the radius to 0.05 um. The disc is a 128-gon inscribed in the
circle (6 nm inside it at 20 um), its corners on the layout's 1 nm grid, so a reported space errs
on the large side, by at most about 0.06 um.

The layers and derivations are the kit deck's (its common derivations): Activ 1/0, pSD 14/0,
nSD block 7/21, NWell 31/0, PWell block 46/21, DigiSub 60/0; nactiv = Activ - (pSD + nSD block),
pactiv = Activ & pSD, pwell = extent - PWell block - NWell - the edge of DigiSub.

Usage: python layout/latchup.py GDS [TOPCELL]
Prints one line per piece beyond a limit and, for each rule, a line 'latchup: RULE met|missed: ...;
farthest point X um' (X: the largest space of any point of the rule's diffusion from a tie); exits 1
when a piece lies beyond a limit or when the cell has no diffusion to check.
"""
import math
import sys

import klayout.db as db

LIMIT = 20.0      # um, LU.a and LU.b
STEP = 0.05       # um, the bisection's resolution
SIDES = 128       # sides of the inscribed disc


def disc(radius, dbu):
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / SIDES)),
                                round(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def convex(ties):
    """The ties as convex pieces: a ring's Minkowski sum is ten times slower than its pieces'."""
    out = db.Region()
    for poly in ties.each():
        for piece in poly.decompose_convex():
            out.insert(piece)
    return out


def grown(ties, radius, dbu):
    out = db.Region()
    shape = disc(radius, dbu)
    for poly in ties.each():
        out.insert(poly.minkowski_sum(shape, False))
    return out.merged()


def farthest(piece, ties, dbu, limit):
    """Least radius, to STEP, at which the grown ties cover the piece: its worst space to a tie."""
    covered = lambda radius: (piece - grown(ties, radius, dbu)).is_empty()
    lo, hi = 0.0, limit
    while not covered(hi):
        lo, hi = hi, 2 * hi
        if hi > 1e4:
            return math.inf
    while hi - lo > STEP:
        mid = (lo + hi) / 2
        if covered(mid):
            hi = mid
        else:
            lo = mid
    return hi


def layers(layout, top):
    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, nsd_block = region(1, 0), region(14, 0), region(7, 21)
    nwell, pwell_block, digisub = region(31, 0), region(46, 21), region(60, 0)
    chip = db.Region(top.bbox())
    pwell = chip - pwell_block - nwell - (digisub - digisub.sized(-1))
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return {
        "LU.a": (pactiv & nwell, nactiv & nwell, "P+Activ inside NWell", "nSD-NWell tie"),
        "LU.b": (nactiv & pwell, pactiv & pwell, "N+Activ inside PWell", "pSD-PWell tie"),
    }


def check(gds, topcell=None, limit=LIMIT):
    """Returns the lines to print and the number of pieces beyond the limit."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(topcell) if topcell else layout.top_cell()
    if top is None:
        raise SystemExit(f"latchup: no cell {topcell} in {gds}")
    dbu = layout.dbu
    lines, misses, checked = [], 0, 0
    for rule, (diffusion, ties, what, tie) in layers(layout, top).items():
        ties = convex(ties)
        pieces = diffusion - grown(ties, limit, dbu)
        worst = 0.0
        count = 0
        for poly in pieces.merged().each():
            piece = db.Region(poly)
            space = farthest(piece, ties, dbu, limit)
            box = poly.bbox()
            lines.append(f"{rule}: {what} at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}), "
                         f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um beyond {limit:.1f} um, "
                         f"farthest point {space:.2f} um from a {tie}")
            worst = max(worst, space)
            count += 1
        checked += diffusion.count()
        if diffusion.is_empty():
            lines.append(f"latchup: {rule} has no {what} in {top.name}")
        elif count:
            lines.append(f"latchup: {rule} missed: {count} pieces of {what} beyond {limit:.1f} um from a {tie}; "
                         f"farthest point {worst:.2f} um")
        else:
            lines.append(f"latchup: {rule} met: every portion of {what} ({diffusion.count()} shapes) within "
                         f"{limit:.1f} um of a {tie}; farthest point {farthest(diffusion, ties, dbu, limit):.2f} um")
        misses += count
    if checked == 0:
        lines.append(f"latchup: {top.name} has no diffusion to check")
        misses += 1
    return lines, misses


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    lines, misses = check(argv[1], argv[2] if len(argv) == 3 else None)
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
