"""Damaged copies of a layout for the guard ring tests"""

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

RING_LAYERS = [(65, 44), (94, 20), (75, 20), (66, 44), (67, 20), (67, 44), (68, 20)]
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LABELS = [(67, 5), (67, 16), (68, 5), (68, 16), (68, 20)]


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def ring_box(layout, top):
    return db.Region(top.shapes(layer(layout, TAP))).bbox()


def cut(layout, top, box, specs=None):
    """Remove the area of box from every shape of the top cell, texts apart."""
    indexes = [layer(layout, spec) for spec in specs] if specs else layout.layer_indexes()
    window = db.Region(box)
    for index in indexes:
        shapes = top.shapes(index)
        hit = [shape for shape in shapes.each_overlapping(box) if not shape.is_text()]
        if not hit:
            continue
        kept = db.Region()
        for shape in hit:
            kept.insert(shape.polygon)
            shapes.erase(shape)
        shapes.insert(kept - window)


def add_ring(layout, top, box, width):
    outer = box.enlarged(width, width)
    ring = db.Region(outer) - db.Region(box)
    for spec in (TAP, PSDM):
        top.shapes(layer(layout, spec)).insert(ring)


def main(words):
    if len(words) < 4:
        print("usage: mutate.py MODE IN.gds OUT.gds CELL [VALUE]")
        print("MODE: remove_ring gap move_device narrow licon_drop unlabel")
        print("      extra_ring_first extra_ring_last outer_ring")
        sys.exit(2)
    mode, source, target, name = words[:4]
    value = float(words[4]) if len(words) > 4 else None
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    um = int(round(1.0 / layout.dbu))
    ring = ring_box(layout, top)
    middle = ring.center().x

    if mode == "remove_ring":
        for spec in RING_LAYERS:
            top.shapes(layer(layout, spec)).clear()

    elif mode == "gap":
        cut(layout, top, db.Box(middle - um, ring.bottom - um, middle + um, ring.bottom + 3 * um))

    elif mode == "narrow":
        # Tap along the inner edge of the bottom side, over 5 um
        depth = int(round(value * um)) if value else int(round(0.02 * um))
        inner = ring.bottom + um
        cut(layout, top, db.Box(middle - 5 * um // 2, inner - depth, middle + 5 * um // 2, inner),
            [TAP])

    elif mode == "licon_drop":
        # Consecutive licon cuts in the middle of the bottom side
        shapes = top.shapes(layer(layout, LICON))
        side = db.Box(ring.left, ring.bottom, ring.right, ring.bottom + um)
        row = sorted(shapes.each_overlapping(side), key=lambda shape: shape.bbox().left)
        nearest = min(range(len(row)), key=lambda index: abs(row[index].bbox().center().x - middle))
        first = nearest - int(value) // 2
        for shape in row[first:first + int(value)]:
            shapes.erase(shape)

    elif mode == "unlabel":
        for spec in LABELS:
            shapes = top.shapes(layer(layout, spec))
            for shape in list(shapes.each()):
                if shape.is_text():
                    shapes.erase(shape)

    elif mode == "move_device":
        instance = sorted(top.each_inst(), key=lambda inst: (inst.bbox().left, inst.bbox().bottom))[0]
        instance.transform(db.Trans(ring.right + 20 * um - instance.bbox().left, 0))

    elif mode in ("extra_ring_first", "extra_ring_last"):
        ordered = sorted(top.each_inst(), key=lambda inst: (inst.bbox().left, inst.bbox().bottom))
        instance = ordered[0] if mode == "extra_ring_first" else ordered[-1]
        add_ring(layout, top, instance.bbox().enlarged(um // 2, um // 2), um)

    elif mode == "outer_ring":
        # Bare tap ring 2 um outside the ring
        add_ring(layout, top, ring.enlarged(2 * um, 2 * um), um)

    else:
        print("mutate.py: unknown mode %s" % mode)
        sys.exit(2)

    layout.write(target)
    print("mutate.py: wrote %s (%s)" % (target, mode))


if "args" in globals():
    main(globals()["args"].split())
else:
    main(sys.argv[1:])
