from collections import namedtuple

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "urpm": (79, 20),
    "resistor_marker": (66, 13),
}

CONTACT = 170
LICON_SPACING = 170
MCON_SPACING = 190

RING_CLEARANCE = 1000
TAP_WIDTH = 410
LI_WIDTH = 330
MET1_WIDTH = 290
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 1030
CUT_LENGTH = 500

STRIPE_WIDTH = 350
STRIPE_PITCH = 1500
BODY_LENGTH = 4000
HEAD_LENGTH = 2080
SLOT_WIDTH = 190
SLOT_LENGTH = 1800
URPM_ENCLOSURE = 200
TAP_STRIP_WIDTH = 500
TAP_STRIP_CLEARANCE = 1900

FINGER_PITCH = 1000
GATE_LENGTH = 500
FINGER_WIDTH = 2000
GATE_PAD = 330

Ring = namedtuple("Ring", "left bottom right top")


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def region(layout, cell, name):
    return db.Region(shapes(layout, cell, name)).merged()


def replace(layout, cell, name, new):
    target = shapes(layout, cell, name)
    target.clear()
    target.insert(new)


def cut(layout, cell, names, box):
    for name in names:
        replace(layout, cell, name, region(layout, cell, name) - db.Region(box))


def band(ring, width):
    half = width // 2
    outer = db.Box(ring.left - half, ring.bottom - half, ring.right + half, ring.top + half)
    inner = db.Box(ring.left + half, ring.bottom + half, ring.right - half, ring.top - half)
    return db.Region(outer) - db.Region(inner)


def sides(ring, width):
    half = width // 2
    return (
        db.Box(ring.left - half, ring.bottom - half, ring.right + half, ring.bottom + half),
        db.Box(ring.left - half, ring.top - half, ring.right + half, ring.top + half),
        db.Box(ring.left - half, ring.bottom - half, ring.left + half, ring.top + half),
        db.Box(ring.right - half, ring.bottom - half, ring.right + half, ring.top + half),
    )


def places(start, end, pitch, widened=None):
    spots = list(range(start, end, pitch)) + [end]
    if widened is not None:
        index, gap = widened
        shift = gap - (pitch - CONTACT)
        spots = spots[: index + 1] + [spot + shift for spot in spots[index + 1: -1]] + spots[-1:]
    return spots


def square(x, y):
    half = CONTACT // 2
    return db.Box(x - half, y - half, x + half, y + half)


def contacts(ring, pitch, gaps):
    """gaps maps left or right to (index, gap in nm) of one spacing on that side."""
    centres = set()
    for x in places(ring.left, ring.right, pitch):
        centres |= {(x, ring.bottom), (x, ring.top)}
    for side, x in (("left", ring.left), ("right", ring.right)):
        for y in places(ring.bottom, ring.top, pitch, gaps.get(side)):
            centres.add((x, y))
    return db.Region([square(x, y) for x, y in sorted(centres)])


def ring_outline(inner):
    offset = RING_CLEARANCE + TAP_WIDTH // 2
    outline = inner.enlarged(offset, offset)
    return Ring(outline.left, outline.bottom, outline.right, outline.top)


def side_cut(ring, side):
    middle = (ring.bottom + ring.top) // 2
    x = ring.left if side == "left" else ring.right
    return db.Box(x - TAP_WIDTH, middle - CUT_LENGTH // 2, x + TAP_WIDTH, middle + CUT_LENGTH // 2)


def draw_ring(layout, top, ring, kind, licon_gaps, mcon_gaps):
    for box in sides(ring, TAP_WIDTH):
        shapes(layout, top, "tap").insert(box)
    for box in sides(ring, LI_WIDTH):
        shapes(layout, top, "li").insert(box)
    for box in sides(ring, MET1_WIDTH):
        shapes(layout, top, "met1").insert(box)
    shapes(layout, top, "licon").insert(contacts(ring, CONTACT + LICON_SPACING, licon_gaps))
    shapes(layout, top, "mcon").insert(contacts(ring, CONTACT + MCON_SPACING, mcon_gaps))
    implant = "psdm" if kind == "ptap" else "nsdm"
    shapes(layout, top, implant).insert(band(ring, TAP_WIDTH + 2 * IMPLANT_ENCLOSURE))
    if kind == "ptap":
        return
    shapes(layout, top, "nwell").insert(band(ring, 2 * NWELL_ENCLOSURE))
    if kind == "dnwell":
        shapes(layout, top, "dnwell").insert(db.Box(ring.left, ring.bottom, ring.right, ring.top))


def ring_around(inner_gds, path, kind="ptap", licon_gaps=None, mcon_gaps=None, edits=()):
    """Place the cell of inner_gds as a reference inside a drawn ring and write path.

    Each edit is called with the layout, the top cell and the ring's centre line.
    """
    layout = db.Layout()
    layout.read(str(inner_gds))
    inner = layout.top_cell()
    top = layout.create_cell(f"{inner.name}_ring")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    ring = ring_outline(inner.bbox())
    draw_ring(layout, top, ring, kind, licon_gaps or {}, mcon_gaps or {})
    for edit in edits:
        edit(layout, top, ring)
    layout.write(str(path))
    return top.name


def gate(layout, top, x, y):
    shapes(layout, top, "diff").insert(db.Box(x, y, x + 1000, y + 1000))
    shapes(layout, top, "poly").insert(db.Box(x + 250, y - 130, x + 750, y + 1130))


def resistor_row(path, units, floating=()):
    """Draw units xhigh_po stripes, the outer two tied to ptap strips, and write path.

    floating lists the end stripes (left or right) whose top head is left unconnected.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("resistor_row")
    width = (units - 1) * STRIPE_PITCH + STRIPE_WIDTH
    low = -HEAD_LENGTH
    high = BODY_LENGTH + HEAD_LENGTH
    shapes(layout, top, "urpm").insert(db.Box(
        -URPM_ENCLOSURE, low - URPM_ENCLOSURE, width + URPM_ENCLOSURE, high + URPM_ENCLOSURE))
    strips = (
        low - TAP_STRIP_CLEARANCE - TAP_STRIP_WIDTH,
        high + TAP_STRIP_CLEARANCE,
    )
    for bottom in strips:
        strip = db.Box(-500, bottom, width + 500, bottom + TAP_STRIP_WIDTH)
        shapes(layout, top, "tap").insert(strip)
        shapes(layout, top, "li").insert(strip)
        shapes(layout, top, "psdm").insert(strip.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
        for x in range(strip.left + 200, strip.right - 200, CONTACT + LICON_SPACING):
            shapes(layout, top, "licon").insert(square(x, strip.center().y))
    ends = {0: "left", units - 1: "right"}
    for index in range(units):
        left = index * STRIPE_PITCH
        right = left + STRIPE_WIDTH
        shapes(layout, top, "poly").insert(db.Box(left, low, right, high))
        shapes(layout, top, "resistor_marker").insert(db.Box(left, 0, right, BODY_LENGTH))
        slot_left = left + (STRIPE_WIDTH - SLOT_WIDTH) // 2
        heads = ((low + 100, low + 100 + SLOT_LENGTH), (high - 100 - SLOT_LENGTH, high - 100))
        for bottom, slot_top in heads:
            shapes(layout, top, "licon").insert(
                db.Box(slot_left, bottom, slot_left + SLOT_WIDTH, slot_top))
        end = ends.get(index)
        bottom_reach = strips[0] + TAP_STRIP_WIDTH // 2 if end else low
        top_reach = strips[1] + TAP_STRIP_WIDTH // 2 if end and end not in floating else high
        shapes(layout, top, "li").insert(db.Box(left, bottom_reach, right, heads[0][1] + 100))
        shapes(layout, top, "li").insert(db.Box(left, heads[1][0] - 100, right, top_reach))
    layout.write(str(path))
    return top.name



def mos_row(path, ties):
    """Draw a row of fingers with the source in every even diffusion and write path.

    ties gives each finger's gate its net: source, drain (its own) or gate (a pad of its own).
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mos_row")
    sd_width = FINGER_PITCH - GATE_LENGTH
    length = len(ties) * FINGER_PITCH + sd_width
    head = FINGER_WIDTH + 400
    half = GATE_PAD // 2
    shapes(layout, top, "diff").insert(db.Box(0, 0, length, FINGER_WIDTH))
    rail = db.Box(0, -600, length, -400)
    shapes(layout, top, "li").insert(rail)
    middles = [index * FINGER_PITCH + sd_width // 2 for index in range(len(ties) + 1)]
    bottoms = [rail.bottom if index % 2 == 0 else 100 for index in range(len(middles))]
    tops = [FINGER_WIDTH - 100] * len(middles)
    for index, tie in enumerate(ties):
        left = index * FINGER_PITCH + sd_width
        middle = left + GATE_LENGTH // 2
        shapes(layout, top, "poly").insert(db.Box(left, -130, left + GATE_LENGTH, head + 250))
        shapes(layout, top, "licon").insert(square(middle, head))
        if tie == "gate":
            pad = db.Box(middle - half, head - half, middle + half, head + half)
            shapes(layout, top, "li").insert(pad)
            continue
        source, drain = sorted((index, index + 1), key=lambda stripe: stripe % 2)
        stripe = source if tie == "source" else drain
        tops[stripe] = head + half
        low, high = sorted((middle, middles[stripe]))
        shapes(layout, top, "li").insert(db.Box(low - half, head - half, high + half, head + half))
    for middle, bottom, stripe_top in zip(middles, bottoms, tops):
        shapes(layout, top, "licon").insert(square(middle, FINGER_WIDTH // 2))
        strap = db.Box(middle - CONTACT // 2, bottom, middle + CONTACT // 2, stripe_top)
        shapes(layout, top, "li").insert(strap)
    layout.write(str(path))
    return top.name
