import os
import re
import shutil
import subprocess
import sys

CELL = "jiaseg_power_stage"
HERE = os.path.dirname(os.path.abspath(__file__))
PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(message):
    sys.exit(f"extract: {message}")


def isolboxes(gds):
    """Each isolated p-well as (ring's outer box, nBuLay box), in um, from west to east."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    region = lambda number, datatype: db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
    buried, nwell = region(32, 0), region(31, 0)
    found = []
    for polygon in buried.each():
        ring = nwell.interacting(db.Region(polygon)).merged()
        if ring.is_empty():
            fail(f"no NWell ring around the nBuLay at {polygon.bbox().to_dtype(layout.dbu)}")
        found.append((ring.bbox().to_dtype(layout.dbu), polygon.bbox().to_dtype(layout.dbu)))
    return sorted(found, key=lambda pair: pair[0].left)


def ports(schematic):
    """The schematic's port order."""
    lines = []
    for line in open(schematic):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == CELL:
            return [word for word in words[2:] if "=" not in word]
    fail(f"no .subckt {CELL} in {schematic}")


def nets(body):
    """Every net of Magic's flat netlist, those on a device, and the bulk nets of its MOS devices."""
    found, on_device, bulks = set(), set(), set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if line[0] in "Cc":
            found.update(words[1:3])
        elif line[0] in "Xx":
            on_device.update(words[1:-1])
            if words[-1].startswith("sg13_hv_"):
                bulks.add(words[4])
    return found | on_device, on_device, bulks


def farads(text):
    if text[-1] in PREFIXES:
        return float(text[:-1]) * PREFIXES[text[-1]]
    return float(text)


def resistor_ends(extraction):
    """Each resistor's body node and its two ends, from Magic's .ext."""
    ends = {}
    for line in open(extraction):
        if line.startswith("device rsubckt "):
            names = re.findall(r'"([^"]*)"', line)
            if len(names) != 4:
                fail(f"unexpected resistor in {extraction}: {line.strip()}")
            ends[names[1]] = names[2:]
    return ends


def fold(body, ends):
    """The capacitors of resistor bodies, half to each end of their resistor."""
    share = lambda node: [(end, 0.5) for end in ends[node]] if node in ends else [(node, 1.0)]
    folded = []
    for line in body:
        words = line.split()
        if line[0] not in "Cc" or not (words[1] in ends or words[2] in ends):
            folded.append(line)
            continue
        value = farads(words[3])
        pairs = [(a, b, first * second) for a, first in share(words[1]) for b, second in share(words[2]) if a != b]
        for index, (a, b, weight) in enumerate(pairs):
            folded.append(f"{words[0]}_{index} {a} {b} {value * weight * 1e15:.6g}f")
    return folded


def merge(body):
    """Parallel fingers of one size as one MOS line with m, as the schematic's ng does.

    Magic writes each gate finger as a device of its own, 454 for the stage, and ngspice spent
    most of a bench's time in them. Fingers with the same nets, model and geometry are one device
    with m fingers; a finger whose drain and source areas are equal is the same device either way
    round. The sense replica's fingers (gate on gbus) stay apart: the schematic draws it as ten
    instances so that the kit draws its width and length mismatch ten times, and so does this.
    Dummies whose terminals are all one net are left out, as the sign-off's LVS leaves them out.
    """
    merged, order = {}, []
    for line in body:
        words = line.split()
        mos = line[0] in "Xx" and any(word.startswith("sg13_hv_") for word in words)
        if mos and not (len(words) > 5 and words[5].startswith("sg13_hv_")):
            fail(f"a MOS line without four nets before its model: {line}")
        if mos and len(set(words[1:5])) == 1:
            continue  # a dummy with its four terminals on one net: no current, no load on another net
        if not mos or words[2] == "gbus":
            order.append(line)
            continue
        sizes = dict(word.split("=", 1) for word in words[6:])
        drain, source = words[1], words[3]
        if (sizes.get("ad"), sizes.get("pd")) == (sizes.get("as"), sizes.get("ps")) and source < drain:
            drain, source = source, drain
        key = (drain, words[2], source, words[4], words[5], tuple(sorted(sizes.items())))
        if key not in merged:
            merged[key] = [words[0], 0, words[6:]]
            order.append(key)
        merged[key][1] += 1
    lines = []
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, count, sizes = merged[item]
        lines.append(" ".join([name, *item[:5], *sizes] + ([f"m={count}"] if count > 1 else [])))
    return lines


def order_capacitors(body):
    """The capacitors after the devices, sorted by their nets and value and numbered afresh.

    Magic writes the stage's capacitors in another order, under other numbers, in each build, with
    the same values. Each capacitor's two nets go in name order, so that the netlist of a layout is
    the same text in every build.
    """
    devices, capacitors = [], []
    for line in body:
        if line[0] not in "Cc":
            devices.append(line)
            continue
        words = line.split()
        capacitors.append((*sorted(words[1:3]), *words[3:]))
    capacitors.sort()
    return devices + [" ".join((f"C{index}", *words)) for index, words in enumerate(capacitors)]


def main(magicrc, gds, schematic, target):
    if os.path.exists(target):
        os.remove(target)
    work = os.path.join(os.path.dirname(os.path.abspath(target)), "magic")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # PROBE POINTS
    # The ring's point is 0.4 um inside its west side, which is 1.55 um wide.
    boxes = isolboxes(gds)
    if not boxes:
        fail(f"no isolated p-well (nBuLay) in {gds}")
    probes = []
    for ring, buried in boxes:
        probes += ["nwell", f"{ring.left + 0.4:.3f}", f"{ring.center().y:.3f}"]
        probes += ["pwell", f"{buried.center().x:.3f}", f"{buried.center().y:.3f}"]

    # MAGIC
    environment = dict(os.environ, GDS=os.path.abspath(gds), OUT=work, PROBES=" ".join(probes))
    log = os.path.join(work, "magic.log")
    with open(log, "w") as stream:
        status = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", magicrc, os.path.join(HERE, "extract.tcl")],
            env=environment, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT).returncode
    netlist, well_nets, extraction = (os.path.join(work, f"{CELL}.{suffix}") for suffix in ("spice", "wells", "ext"))
    if status != 0 or not all(os.path.exists(path) for path in (netlist, well_nets, extraction)):
        fail(f"Magic's extraction failed (log: {log})")

    # MAGIC'S NETLIST
    body = []
    for line in open(netlist):
        line = line.rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("."):
            fail(f"{netlist} has '{line.split()[0]}', where a flat netlist of the top cell was expected")
        body.append(line)

    # RESISTOR BODIES
    # Magic gives each resistor's body a node of its own that only capacitors reach; ngspice's
    # operating point failed on it at tt (singular matrix). Its capacitance goes half to each end.
    ends = resistor_ends(extraction)
    _, on_device, _ = nets(body)
    if set(ends) & on_device:
        fail(f"a resistor body is on a device: {' '.join(sorted(set(ends) & on_device))}")
    body = order_capacitors(merge(fold(body, ends)))
    found, on_device, bulks = nets(body)
    if found - on_device:
        fail(f"nets that only capacitors reach: {' '.join(sorted(found - on_device))}")
    order = ports(schematic)
    missing = [port for port in order if port not in found]
    if missing:
        fail(f"ports not in Magic's netlist: {' '.join(missing)}")
    substrate = [line.split()[1].strip('"') for line in open(extraction) if line.startswith("substrate ")]
    if len(substrate) != 1 or substrate[0] not in found:
        fail(f"no substrate net in {extraction}")

    # ISOLBOXES
    # Each takes its size from its ring's outer edges, and its nets from Magic: the p-well's at the
    # centre of the nBuLay, the ring's, and the substrate's.
    named = [line.split() for line in open(well_nets)]
    if len(named) != len(probes) // 3 or any(len(words) != 4 for words in named):
        fail(f"Magic found no net at some well probe ({well_nets})")
    instances = []
    for index, (ring, _) in enumerate(boxes):
        outer, inner = named[2 * index][3], named[2 * index + 1][3]
        if inner not in bulks:
            fail(f"the p-well net {inner} holds no MOS device")
        if outer not in found or len({outer, inner, substrate[0]}) != 3:
            fail(f"isolbox {index}: NWell {outer}, p-well {inner}, substrate {substrate[0]}")
        instances.append(f"xiso{index} {inner} {outer} {substrate[0]} isolbox w={round(ring.width(), 3):g}u l={round(ring.height(), 3):g}u")

    # WRITE
    with open(target, "w") as stream:
        stream.write(f"* {CELL}: Magic's extraction of {gds}, capacitance only,\n")
        stream.write("* with an isolbox on each isolated p-well (layout/extract.py)\n")
        stream.write(f".subckt {CELL} {' '.join(order)}\n")
        stream.write("\n".join(body + instances) + "\n")
        stream.write(f".ends {CELL}\n")
    print(f"{target}: Magic's netlist with {len(instances)} isolboxes")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python layout/extract.py MAGICRC STAGE.gds SCHEMATIC.spice OUT.spice")
    main(*sys.argv[1:5])
