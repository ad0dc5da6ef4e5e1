import sys
from collections import namedtuple

import klayout.db as db

from gds_input import CheckError, check_each, flattened, load, to_dbu

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "urpm": (79, 20),
    "resistor_marker": (66, 13),
    "capm": (89, 44),
}

Rule = namedtuple("Rule", "name value_nm")

LICON_SPACING = Rule("licon.2", 170)
MCON_SPACING = Rule("ct.2", 190)

RING_KINDS = ("ptap", "ntap", "dnwell")

CONDUCTORS = ("poly", "tap", "licon", "li", "mcon", "met1", "via", "met2")
CONNECTIONS = (
    ("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
)

RING_OPEN = "ring is not closed"
DUMMY_MISSING = "dummy missing"

Fault = namedtuple("Fault", "kind x y text")
Request = namedtuple("Request", "path rings dummies")
Finger = namedtuple("Finger", "box gate sides")
Stripe = namedtuple("Stripe", "box heads")
Row = namedtuple("Row", "items ends fault")


def inner_point(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


class Nets:
    def __init__(self, layout, top):
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
                 for name in CONDUCTORS + ("diff", "resistor_marker")}
        # Cut poly at the resistor marker so that a resistor's two heads are two nets.
        conducting_poly = drawn["poly"] - drawn["resistor_marker"]
        sd = drawn["diff"] - drawn["poly"]
        extractor.register(conducting_poly, "conducting_poly")
        extractor.register(sd, "sd")
        self.conductors = dict(drawn, poly=conducting_poly, sd=sd)
        for name in CONDUCTORS + ("sd",):
            extractor.connect(self.conductors[name])
        for lower, upper in CONNECTIONS:
            extractor.connect(self.conductors[lower], self.conductors[upper])
        extractor.extract_netlist()
        self.extractor = extractor

    def at(self, name, point):
        net = self.extractor.probe_net(self.conductors[name], point)
        return None if net is None else net.cluster_id


class Cell:
    def __init__(self, path, layout, top):
        self.path = path
        self.layout = layout
        self.top = top
        self.name = top.name
        self.dbu_um = layout.dbu
        self.layers = {name: flattened(layout, top, LAYERS[name]) for name in LAYERS}
        # devices
        poly = self.layers["poly"]
        self.gates = poly & self.layers["diff"]
        marked = poly & self.layers["resistor_marker"]
        self.resistors = ((poly & self.layers["urpm"]) + marked).merged()
        self.plates = self.layers["capm"]
        self.device_kinds = (
            ("gate", self.gates),
            ("resistor body", self.resistors),
            ("MIM plate", self.plates),
        )
        self.devices = (self.gates + self.resistors + self.plates).merged()
        self._nets = None

    @property
    def nets(self):
        if self._nets is None:
            self._nets = Nets(self.layout, self.top)
        return self._nets

    def half_spacing(self, rule):
        return to_dbu(rule.value_nm / 2, self.dbu_um, self.path, f"half of {rule.name} ({rule.value_nm} nm)")

    def um(self, value):
        return value * self.dbu_um

    def fault(self, kind, point, text):
        return Fault(kind, point.x, point.y, text)


def held(region, devices):
    return devices.inside(region.hulls()).outside(region)


def closing(region, distance):
    return region.sized(distance).sized(-distance)


def holds(region, devices, target, distance):
    return held(closing(region, distance), devices).count() >= target


def find_loop(region, devices, target):
    if held(region, devices).count() >= target:
        return region, []
    box = region.bbox()
    limit = max(box.width(), box.height()) // 2 + 1
    # Step up slowly: a closing much wider than the gap fills the ring's
    # inside as well, and then no hole holds the devices.
    failed, distance = 0, 1
    while not holds(region, devices, target, distance):
        if distance > limit:
            return None
        failed, distance = distance, max(distance + 1, distance * 5 // 4)
    # smallest closing that holds them
    while distance - failed > 1:
        middle = (failed + distance) // 2
        if holds(region, devices, target, middle):
            distance = middle
        else:
            failed = middle
    # fill pieces the loop needs
    loop = closing(region, distance)
    fill = loop - region
    gaps = [piece for piece in fill.each()
            if held(loop - db.Region(piece), devices).count() < target]
    return loop, gaps or list(fill.each())


def ring_tap(cell, kind):
    tap = cell.layers["tap"]
    if kind == "ptap":
        return (tap & cell.layers["psdm"]) - cell.layers["nwell"]
    return tap & cell.layers["nsdm"] & cell.layers["nwell"]


def loop_faults(cell, region, devices, band, gap_text, missing_text):
    found = find_loop(region, devices, devices.count())
    if found is None:
        return [cell.fault(RING_OPEN, band.bbox().p1, missing_text)]
    _, gaps = found
    return [cell.fault(RING_OPEN, gap.bbox().center(), gap_text) for gap in gaps]


# Grow each contact by half the spacing. Grown contacts that touch merge
# into one piece, so contacts exactly the spacing apart still join.
def contact_faults(cell, contacts, rule, devices, band, name, kind):
    grown = contacts.sized(cell.half_spacing(rule))
    spacing = f"{rule.value_nm / 1000:.3f} um"
    gap_text = f"{name}s on the {kind} ring are more than {spacing} apart"
    missing_text = f"no loop of {name}s on the {kind} ring"
    return loop_faults(cell, grown, devices, band, gap_text, missing_text)


def dnwell_faults(cell, band):
    dnwell = cell.layers["dnwell"]
    if dnwell.is_empty():
        raise CheckError(f"{cell.path}: --ring dnwell: no dnwell in {cell.name}")
    # well that holds the most devices
    well = max(dnwell.each(), key=lambda piece: cell.devices.inside(db.Region(piece)).count())
    well = db.Region(well)
    faults = []
    for name, pieces in cell.device_kinds:
        for piece in pieces.not_inside(well).each():
            faults.append(cell.fault(RING_OPEN, piece.bbox().center(),
                                     f"a {name} is not inside the dnwell"))
    # edge under the ring's nwell
    ring_nwell = cell.layers["nwell"].interacting(band)
    for edge in well.edges().outside_part(ring_nwell).merged().each():
        faults.append(cell.fault(RING_OPEN, edge.bbox().center(),
                                 "the dnwell edge is not under the ring's nwell"))
    return faults


def check_ring(cell, kind):
    tap_kind = "ptap" if kind == "ptap" else "ntap"
    tap = ring_tap(cell, kind)
    if tap.is_empty():
        raise CheckError(f"{cell.path}: --ring {kind}: no {tap_kind} in {cell.name}")
    # tap loop
    found = find_loop(tap, cell.devices, 1)
    if found is None:
        raise CheckError(f"{cell.path}: --ring {kind}: no ring around the devices of {cell.name}")
    loop, gaps = found
    faults = [cell.fault(RING_OPEN, gap.bbox().center(), f"the {tap_kind} ring has a gap")
              for gap in gaps]
    band = db.Region([piece for piece in loop.each()
                      if not held(db.Region(piece), cell.devices).is_empty()])
    # devices left out
    hulls = band.hulls()
    for name, pieces in cell.device_kinds:
        stray = pieces - pieces.inside(hulls).outside(band)
        for piece in stray.each():
            faults.append(cell.fault(RING_OPEN, piece.bbox().center(),
                                     f"a {name} is not inside the {kind} ring"))
    # met1 loop
    inner = held(band, cell.devices)
    li = cell.layers["li"]
    met1 = cell.layers["met1"]
    faults += loop_faults(cell, met1 & band, inner, band, f"met1 over the {kind} ring has a gap",
                          f"no loop of met1 over the {kind} ring")
    # contacts all round
    licons = cell.layers["licon"].overlapping(band).overlapping(li)
    faults += contact_faults(cell, licons, LICON_SPACING, inner, band, "licon", kind)
    mcons = cell.layers["mcon"].overlapping(band).overlapping(li).overlapping(met1)
    faults += contact_faults(cell, mcons, MCON_SPACING, inner, band, "mcon", kind)
    if kind == "dnwell":
        faults += dnwell_faults(cell, band)
    return faults


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def end_faults(cell, row, count, tied, noun):
    faults = []
    judged = set()
    for end, order in (row.ends[0], row.items), (row.ends[1], row.items[::-1]):
        for rank in range(1, count + 1):
            if rank > len(order):
                row_size = counted(len(order), noun)
                text = f"a row of {row_size} has no {noun} {rank} from the {end} end"
                faults.append(cell.fault(DUMMY_MISSING, order[-1].box.center(), text))
                continue
            item = order[rank - 1]
            if id(item) in judged or tied(item):
                continue
            judged.add(id(item))
            text = (f"{noun} {rank} from the {end} end of a row of "
                    f"{counted(len(order), noun)} {row.fault}")
            faults.append(cell.fault(DUMMY_MISSING, item.box.center(), text))
    return faults


def mos_rows(cell):
    nets = cell.nets
    spans = {}
    for gate in cell.gates.each():
        box = gate.bbox()
        middle = box.center().y
        # diffusion on either side
        sides = {nets.at("sd", db.Point(box.left - 1, middle)),
                 nets.at("sd", db.Point(box.right + 1, middle))} - {None}
        finger = Finger(box, nets.at("poly", inner_point(gate)), sides)
        spans.setdefault((box.bottom, box.top), []).append(finger)
    fault = "has its gate on a net other than the row's source"
    return [Row(sorted(fingers, key=lambda finger: finger.box.left), ("left", "right"), fault)
            for _, fingers in sorted(spans.items())]


# Where both nets lie beside every finger, take the one that no active
# finger has on its gate, since a diode-connected row has its drain there.
def row_source(cell, row, count):
    shared = set.intersection(*(finger.sides for finger in row.items))
    if len(shared) > 1:
        shared -= {finger.gate for finger in row.items[count:len(row.items) - count]}
    if len(shared) != 1:
        box = row.items[0].box
        place = f"({cell.um(box.left):.3f}, {cell.um(box.bottom):.3f}) um"
        reason = "no net lies" if not shared else f"{len(shared)} nets lie"
        row_size = counted(len(row.items), "finger")
        raise CheckError(
            f"{cell.path}: --dummies: the source of the row of {row_size} at {place} "
            f"in {cell.name} is unknown, since {reason} on a side of every finger"
        )
    return shared.pop()


def resistor_rows(cell):
    nets = cell.nets
    rows = {}
    for body in (cell.layers["poly"] & cell.layers["resistor_marker"]).each():
        box = body.bbox()
        middle = box.center()
        if box.height() >= box.width():
            heads = (db.Point(middle.x, box.bottom - 1), db.Point(middle.x, box.top + 1))
            key = ("vertical", box.bottom, box.top)
        else:
            heads = (db.Point(box.left - 1, middle.y), db.Point(box.right + 1, middle.y))
            key = ("horizontal", box.left, box.right)
        stripe = Stripe(box, tuple(nets.at("poly", head) for head in heads))
        rows.setdefault(key, []).append(stripe)
    fault = "has a head that is not on the substrate tap's net"
    result = []
    for key, stripes in sorted(rows.items()):
        if key[0] == "vertical":
            ordered = sorted(stripes, key=lambda stripe: stripe.box.left)
            result.append(Row(ordered, ("left", "right"), fault))
        else:
            ordered = sorted(stripes, key=lambda stripe: stripe.box.bottom)
            result.append(Row(ordered, ("bottom", "top"), fault))
    return result


def substrate_nets(cell):
    ptap = (cell.layers["tap"] & cell.layers["psdm"]) - cell.layers["nwell"] - cell.layers["dnwell"]
    return {cell.nets.at("tap", inner_point(piece)) for piece in ptap.each()} - {None}


def check_dummies(cell, count):
    mos = mos_rows(cell)
    resistors = resistor_rows(cell)
    if not mos and not resistors:
        raise CheckError(f"{cell.path}: --dummies: no MOS or resistor row in {cell.name}")
    faults = []
    # MOS rows
    for row in mos:
        source = row_source(cell, row, count)
        faults += end_faults(cell, row, count, lambda finger: finger.gate == source, "finger")
    # resistor rows
    if resistors:
        substrate = substrate_nets(cell)
        if not substrate:
            raise CheckError(
                f"{cell.path}: --dummies: no substrate tap in {cell.name} for its resistor rows")
        for row in resistors:
            faults += end_faults(cell, row, count,
                                 lambda stripe: set(stripe.heads) <= substrate, "stripe")
    return faults


def check_file(request):
    layout, top = load(request.path)
    top.flatten(True)
    cell = Cell(request.path, layout, top)
    if cell.devices.is_empty():
        raise CheckError(f"{request.path}: no gate, resistor body or MIM plate in {cell.name}")
    faults = []
    for kind in request.rings:
        faults += sorted(check_ring(cell, kind), key=lambda fault: (fault.x, fault.y, fault.text))
    if request.dummies is not None:
        found = check_dummies(cell, request.dummies)
        faults += sorted(found, key=lambda fault: (fault.x, fault.y, fault.text))
    for fault in faults:
        print(f"{cell.name}: {fault.kind} at ({cell.um(fault.x):.3f}, "
              f"{cell.um(fault.y):.3f}) um: {fault.text}")
    if faults:
        print(f"layout check failed: {cell.name}, {counted(len(faults), 'fault')}")
        return 1
    print(f"layout check passed: {cell.name}")
    return 0


def parse(arguments):
    requests = []
    words = iter(arguments)
    for word in words:
        if word not in ("--ring", "--dummies"):
            if word.startswith("-"):
                raise CheckError(f"{word}: unknown option, allowed are --ring and --dummies")
            requests.append({"path": word, "rings": [], "dummies": None})
            continue
        if not requests:
            raise CheckError(f"{word} must follow the GDS file that it applies to")
        value = next(words, None)
        if value is None:
            raise CheckError(f"{word} needs a value")
        request = requests[-1]
        if word == "--ring":
            if value not in RING_KINDS:
                raise CheckError(f"--ring {value}: allowed kinds are ptap, ntap and dnwell")
            if value in request["rings"]:
                raise CheckError(f"--ring {value} is given twice for {request['path']}")
            request["rings"].append(value)
            continue
        if not value.isdigit() or int(value) < 1:
            raise CheckError(f"--dummies {value}: give a whole number of at least 1")
        if request["dummies"] is not None:
            raise CheckError(f"--dummies is given twice for {request['path']}")
        request["dummies"] = int(value)
    for request in requests:
        if not request["rings"] and request["dummies"] is None:
            raise CheckError(f"{request['path']}: nothing to check, give --ring or --dummies")
    return [Request(**request) for request in requests]


def main(arguments):
    if not arguments:
        print("usage: layout_check.py CELL.gds [--ring ptap|ntap|dnwell] [--dummies N] "
              "[more.gds [options] ...]", file=sys.stderr)
        return 2
    try:
        requests = parse(arguments)
    except CheckError as error:
        print(f"layout check error: {error}", file=sys.stderr)
        return 2
    return check_each("layout check", requests, check_file, lambda request: request.path)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
