"""Guard ring rule"""

import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

# GDS layers of sky130
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
LABELS = [(67, 5), (67, 16), (68, 5), (68, 16), (68, 20)]
DEVICES = {"diffusion": (65, 20), "poly": (66, 20), "capm": (89, 44), "cap2m": (97, 44)}

# Longest stretch of the ring without a contact (um)
CONTACT_GAP = 3.0


class RuleFailure(Exception):
    pass


def read_cell(path, name):
    if not os.path.isfile(path):
        raise RuleFailure("layout file %s does not exist" % path)
    if os.path.getsize(path) == 0:
        raise RuleFailure("layout file %s is empty" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleFailure("layout file %s cannot be read: %s" % (path, str(error).splitlines()[0]))
    if not layout.has_cell(name):
        raise RuleFailure("cell %s is not in %s" % (name, path))
    return layout, layout.cell(name)


def region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def closed_rings(layers):
    """Each polygon of layers that has a hole, with the area inside it."""
    rings = []
    for polygon in layers.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        inside = db.Region(db.Polygon(list(polygon.each_point_hull()))) - ring
        rings.append((ring, inside))
    return rings


def point(layout, box):
    return "(%.3f, %.3f)" % (box.center().x * layout.dbu, box.center().y * layout.dbu)


def check(path, name, net):
    layout, cell = read_cell(path, name)

    # Devices that the ring must surround
    devices = db.Region()
    for layer in DEVICES.values():
        devices += region(layout, cell, layer)
    devices.merge()
    if devices.is_empty():
        raise RuleFailure("cell %s has no diffusion, poly or capm to guard" % name)

    # Substrate p+ tap: tap under p+ implant, outside n-wells and deep n-wells
    tap = region(layout, cell, TAP) & region(layout, cell, PSDM)
    tap -= region(layout, cell, NWELL) + region(layout, cell, DNWELL)
    tap.merge()
    if tap.is_empty():
        raise RuleFailure("guard ring missing: cell %s has no p+ substrate tap" % name)
    rings = closed_rings(tap)
    if not rings:
        raise RuleFailure("guard ring open: no p+ substrate tap of cell %s is closed" % name)

    # Name the tap that spans the devices
    # A cell holds small closed rings of its own around single devices, so a
    # removed or cut guard ring still leaves closed rings behind. The widest
    # tap shape tells the cases apart: a guard ring covers at least half of
    # the devices' bounding box, and one without a hole is open.
    widest = max(tap.each(), key=lambda polygon: polygon.bbox().area())
    spread = devices.bbox()
    if (widest.bbox() & spread).area() < 0.5 * spread.area():
        raise RuleFailure("guard ring missing: no p+ substrate tap of cell %s spans its devices" % name)
    if widest.holes() == 0:
        raise RuleFailure("guard ring open: the p+ substrate tap around the devices of cell %s "
                          "is not closed" % name)

    # Rings around every device; otherwise the one that leaves the fewest out
    around = [(ring, inside) for ring, inside in rings if (devices - inside).is_empty()]
    if not around:
        ring, inside = min(rings, key=lambda pair: (devices - pair[1]).area())
        outside = devices - inside
        places = [point(layout, polygon.bbox()) for polygon in outside.each()][:5]
        raise RuleFailure("%d device shapes lie outside the guard ring, near %s"
                          % (outside.count(), ", ".join(places)))

    # The ring passes when any ring around every device is whole; else the
    # outermost one is reported
    around.sort(key=lambda pair: -pair[1].area())
    failures = []
    for ring, inside in around:
        try:
            return whole_ring(layout, cell, ring, devices, net)
        except RuleFailure as failure:
            failures.append(failure)
    raise failures[0]


def whole_ring(layout, cell, ring, devices, net):
    um = 1.0 / layout.dbu

    # Width
    narrow = ring.width_check(int(round(1.0 * um)))
    if not narrow.is_empty():
        pair = next(iter(narrow.each()))
        raise RuleFailure("guard ring is narrower than 1 um near %s" % point(layout, pair.bbox()))

    # li1 and metal1 over the whole ring, contacted along its length
    for metal_name, metal_layer, cut_name, cut_layer in (
            ("li1", LI, "licon", LICON), ("metal1", MET1, "mcon", MCON)):
        metal = region(layout, cell, metal_layer)
        if not any((ring - db.Region(polygon)).is_empty() for polygon in metal.each()):
            raise RuleFailure("%s does not cover the whole guard ring" % metal_name)

        # Square corners (mode 5), so that a contact reaches half the gap
        # along the ring and across its whole width
        cuts = region(layout, cell, cut_layer) & ring
        reach = int(round(CONTACT_GAP / 2 * um))
        bare = ring - cuts.sized(reach, reach, 5)
        if not bare.is_empty():
            polygon = next(iter(bare.each()))
            raise RuleFailure("guard ring has no %s over more than %.1f um near %s"
                              % (cut_name, CONTACT_GAP, point(layout, polygon.bbox())))

    # Ground label on the ring's li1 or metal1
    ring_metal = (region(layout, cell, LI) + region(layout, cell, MET1)) & ring
    grounded = False
    for layer in LABELS:
        index = layout.find_layer(layer[0], layer[1])
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == net:
                spot = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                marker = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
                if not (marker & ring_metal).is_empty():
                    grounded = True
            shapes.next()
    if not grounded:
        raise RuleFailure("guard ring carries no %s label on its li1 or metal1" % net)

    width = ring.bbox().width() * layout.dbu
    height = ring.bbox().height() * layout.dbu
    return "closed p+ ring of %.2f x %.2f um on %s around %d device shapes" % (
        width, height, net, devices.count())


def arguments():
    # Inside KLayout the words come from -rd args="..."
    scope = globals()
    words = scope["args"].split() if "args" in scope else sys.argv[1:]
    net = "VSS"
    if len(words) >= 2 and words[0] == "--net":
        net = words[1]
        words = words[2:]
    if len(words) != 2:
        print("usage: guard_ring.py [--net NET] GDS CELL")
        print("   or: klayout -b -r guard_ring.py -rd args=\"[--net NET] GDS CELL\"")
        sys.exit(2)
    return words[0], words[1], net


def main():
    path, name, net = arguments()
    print("guard_ring: checking %s in %s" % (name, path))
    try:
        message = check(path, name, net)
    except RuleFailure as failure:
        print("FAIL guard_ring %s: %s" % (name, failure))
        sys.exit(1)
    print("PASS guard_ring %s: %s" % (name, message))
    sys.exit(0)


main()
