"""Damaged copies of a layout for the guard ring tests"""

import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
DIFFUSION = (65, 20)
DEVICES = [DIFFUSION, (66, 20), (89, 44), (97, 44)]
CAPACITORS = [(89, 44), (97, 44)]
RING_LAYERS = [TAP, PSDM, LICON, LI, MCON, MET1]

MODES = ["remove_ring", "gap", "narrow[:DEPTH]", "licon_drop:COUNT", "mcon_drop:COUNT",
         "metal1_gap:WIDTH", "unlabel[:NET]", "relabel:NET", "strip_devices[:transistors]",
         "move_device[:left]", "move_ringed[:left]", "extra_ring:first|last", "outer_ring"]


class CaseFailure(Exception):
    pass


class Ring:
    def __init__(self, polygon):
        self.region = db.Region(polygon)
        self.outer = polygon.bbox()
        self.inner = (db.Region(db.Polygon(list(polygon.each_point_hull()))) - self.region).bbox()
        self.middle = self.outer.center().x


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def region(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def merged(layout, cell, specs):
    result = db.Region()
    for spec in specs:
        result += region(layout, cell, spec)
    result.merge()
    return result


def substrate_tap(layout, cell):
    tap = region(layout, cell, TAP) & region(layout, cell, PSDM)
    tap -= region(layout, cell, NWELL) + region(layout, cell, DNWELL)
    tap.merge()
    return tap


def closed(polygons):
    return [polygon for polygon in polygons if polygon.holes() > 0]


def find_ring(layout, top):
    # Take the outermost closed p+ ring around every device, as the rule
    # does, because every nfet of the switch row has a p+ ring of its own
    devices = merged(layout, top, DEVICES)
    rings = []
    for polygon in closed(substrate_tap(layout, top).each()):
        inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
        if (devices - inside).is_empty():
            rings.append((inside.area(), polygon))
    if not rings:
        raise CaseFailure("no closed p+ ring surrounds every device of %s" % top.name)
    ring = Ring(max(rings, key=lambda pair: pair[0])[1])

    # Check that the ring lies in the top cell, where every case damages it
    drawn = db.Region(top.shapes(layer(layout, TAP)))
    if not (ring.region - drawn).is_empty():
        raise CaseFailure("the guard ring of %s is not drawn in its top cell" % top.name)
    return ring


def cut(layout, top, window, specs):
    """Remove the window region from every shape of the top cell on specs, texts apart."""
    for spec in specs:
        shapes = top.shapes(layer(layout, spec))
        hit = [shape for shape in shapes.each_overlapping(window.bbox()) if not shape.is_text()]
        kept = db.Region()
        for shape in hit:
            kept.insert(shape.polygon)
            shapes.erase(shape)
        shapes.insert(kept - window)


def add_ring(layout, top, box, width):
    ring = db.Region(box.enlarged(width, width)) - db.Region(box)
    for spec in (TAP, PSDM):
        top.shapes(layer(layout, spec)).insert(ring)


def um(layout, value):
    return int(round(value / layout.dbu))


def microns(layout, value):
    return "%.2f" % (value * layout.dbu)


def remove_ring(layout, top, ring, value):
    cut(layout, top, ring.region, RING_LAYERS)
    return "ring of %s x %s um removed" % (
        microns(layout, ring.outer.width()), microns(layout, ring.outer.height()))


def gap(layout, top, ring, value):
    # Cut through the bottom side and the implant that overhangs it
    half = um(layout, 1.0)
    box = db.Box(ring.middle - half, ring.outer.bottom - half, ring.middle + half, ring.inner.bottom)
    cut(layout, top, db.Region(box), RING_LAYERS)
    return "2.00 um gap in the bottom side at x = %s um" % microns(layout, ring.middle)


def narrow(layout, top, ring, value):
    depth = um(layout, float(value or 0.02))
    half = um(layout, 2.5)
    edge = ring.inner.bottom
    box = db.Box(ring.middle - half, edge - depth, ring.middle + half, edge)
    cut(layout, top, db.Region(box), [TAP])
    width = ring.inner.bottom - ring.outer.bottom - depth
    return "bottom side %s um wide over 5 um" % microns(layout, width)


def drop_cuts(layout, top, ring, value, spec, name):
    # Drop whole columns of cuts nearest the middle of the bottom side and
    # measure the gap between the cuts left on either side
    count = int(value)
    shapes = top.shapes(layer(layout, spec))
    side = db.Box(ring.outer.left, ring.outer.bottom, ring.outer.right, ring.inner.bottom)
    columns = {}
    for shape in shapes.each_overlapping(side):
        columns.setdefault(shape.bbox().left, []).append(shape)
    order = sorted(columns)
    if not order:
        raise CaseFailure("the bottom side has no %s" % name)
    nearest = min(range(len(order)), key=lambda index: abs(order[index] - ring.middle))
    first = nearest - count // 2
    if first < 1 or first + count >= len(order):
        raise CaseFailure("the bottom side has too few %s columns" % name)
    right_edge = max(shape.bbox().right for shape in columns[order[first - 1]])
    for left in order[first:first + count]:
        for shape in columns[left]:
            shapes.erase(shape)
    return "%s gap of %s um" % (name, microns(layout, order[first + count] - right_edge))


def licon_drop(layout, top, ring, value):
    return drop_cuts(layout, top, ring, value, LICON, "licon")


def mcon_drop(layout, top, ring, value):
    return drop_cuts(layout, top, ring, value, MCON, "mcon")


def metal1_gap(layout, top, ring, value):
    # Split the metal1 of the bottom side into two shapes, a 1 um piece right
    # of the middle and the rest, and leave WIDTH between them on the left of
    # the piece. At a width of 0 the two shapes abut.
    width = um(layout, float(value))
    slot = db.Box(ring.middle, ring.outer.bottom, ring.middle + um(layout, 1.0), ring.inner.bottom)
    if width >= slot.width():
        raise CaseFailure("a metal1 gap must be narrower than 1 um")
    cut(layout, top, db.Region(slot), [MET1])
    piece = db.Box(slot.left + width, slot.bottom, slot.right, slot.top)
    top.shapes(layer(layout, MET1)).insert(piece)
    return "metal1 gap of %.3f um" % (width * layout.dbu)


def unlabel(layout, top, ring, value):
    net = value or "VSS"
    removed = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            if shape.text_string == net:
                shapes.erase(shape)
                removed += 1
    if removed == 0:
        raise CaseFailure("the top cell has no %s label" % net)
    return "%d %s label%s removed" % (removed, net, "" if removed == 1 else "s")


def relabel(layout, top, ring, value):
    if not value:
        raise CaseFailure("relabel needs a net name")
    renamed = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == "VSS":
                shape.text_string = value
                renamed += 1
    if renamed == 0:
        raise CaseFailure("the top cell has no VSS label")
    return "%d VSS label%s renamed %s" % (renamed, "" if renamed == 1 else "s", value)


def strip_devices(layout, top, ring, value):
    # Clear the device layers in every cell, or only diffusion and poly
    if value not in ("", "transistors"):
        raise CaseFailure("unknown strip_devices value %s" % value)
    specs = [spec for spec in DEVICES if spec not in CAPACITORS] if value else DEVICES
    for spec in specs:
        index = layout.find_layer(spec[0], spec[1])
        if index is not None:
            layout.clear_layer(index)
    left = merged(layout, top, DEVICES).count()
    return "%d device shapes left" % left


def move(layout, top, ring, side, ringed):
    # Move the first transistor, in x order, with or without a p+ ring of its own
    chosen = None
    for instance in sorted(top.each_inst(), key=lambda inst: (inst.bbox().left, inst.bbox().bottom)):
        cell = instance.cell
        if region(layout, cell, DIFFUSION).is_empty():
            continue
        own = closed(substrate_tap(layout, cell).each())
        if (ringed and own) or (not ringed and region(layout, cell, TAP).is_empty()):
            chosen = instance
            break
    if chosen is None:
        raise CaseFailure("no transistor %s a ring of its own" % ("has" if ringed else "lacks"))
    name = chosen.cell.name
    shapes = merged(layout, chosen.cell, DEVICES).count()

    box = chosen.bbox()
    if side == "left":
        shift = ring.outer.left - um(layout, 20.0) - box.right
    else:
        shift = ring.outer.right + um(layout, 20.0) - box.left
    chosen.transform(db.Trans(shift, 0))
    return "%d device shapes of %s moved to x = %s um" % (
        shapes, name, microns(layout, chosen.bbox().left))


def move_device(layout, top, ring, value):
    return move(layout, top, ring, value, False)


def move_ringed(layout, top, ring, value):
    return move(layout, top, ring, value, True)


def extra_ring(layout, top, ring, value):
    units = sorted(merged(layout, top, CAPACITORS).each(),
                   key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not units:
        raise CaseFailure("%s has no capacitor unit" % top.name)
    unit = (units[0] if value == "first" else units[-1]).bbox()
    add_ring(layout, top, unit.enlarged(um(layout, 0.5), um(layout, 0.5)), um(layout, 1.0))
    return "closed ring around the capacitor unit at (%s, %s)" % (
        microns(layout, unit.left), microns(layout, unit.bottom))


def outer_ring(layout, top, ring, value):
    # Add a bare tap ring 2 um outside the guard ring
    add_ring(layout, top, ring.outer.enlarged(um(layout, 2.0), um(layout, 2.0)), um(layout, 1.0))
    return "bare ring 2 um outside the guard ring"


STEPS = {
    "remove_ring": remove_ring, "gap": gap, "narrow": narrow, "licon_drop": licon_drop,
    "mcon_drop": mcon_drop, "metal1_gap": metal1_gap, "unlabel": unlabel, "relabel": relabel,
    "strip_devices": strip_devices, "move_device": move_device, "move_ringed": move_ringed,
    "extra_ring": extra_ring, "outer_ring": outer_ring,
}


def make(source, name, ring, steps, target):
    layout = db.Layout()
    layout.assign(source)
    top = layout.cell(name)
    reports = []
    for step in steps.split(","):
        mode, _, value = step.partition(":")
        if mode not in STEPS:
            raise CaseFailure("unknown mode %s" % mode)
        reports.append(STEPS[mode](layout, top, ring, value))
    layout.write(target)
    return "; ".join(reports)


def main(words):
    if len(words) < 4:
        print("usage: mutate.py IN.gds CELL FOLDER NAME=MODE[:VALUE][,MODE[:VALUE]]...")
        print("MODE: %s" % " ".join(MODES))
        sys.exit(2)
    source, name, folder = words[:3]

    # Read the layout and find its guard ring once
    print("mutate.py: reading %s" % source)
    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        print("mutate.py: cannot read %s: %s" % (source, str(error).splitlines()[0]))
        sys.exit(1)
    if not layout.has_cell(name):
        print("mutate.py: cell %s is not in %s" % (name, source))
        sys.exit(1)
    try:
        ring = find_ring(layout, layout.cell(name))
    except CaseFailure as failure:
        print("mutate.py: %s" % failure)
        sys.exit(1)

    # Write one copy per case
    failed = 0
    for case in words[3:]:
        label, _, steps = case.partition("=")
        target = os.path.join(folder, label + ".gds")
        try:
            print("%s: %s" % (label, make(layout, name, ring, steps, target)))
        except Exception as failure:
            print("%s: cannot be made: %s" % (label, str(failure).splitlines()[0]))
            failed += 1
    sys.exit(1 if failed else 0)


if "args" in globals():
    main(globals()["args"].split())
else:
    main(sys.argv[1:])
