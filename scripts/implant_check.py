import sys
from collections import namedtuple

import klayout.db as db

from gds_input import CheckError, check_each, flattened, load, to_dbu

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "nwell": (64, 20),
    "poly": (66, 20),
    "poly_rs": (66, 13),
    "urpm": (79, 20),
    "npc": (95, 20),
}

Rule = namedtuple("Rule", "name value_nm")

# Names and values come from the kit's older KLayout deck (L), the
# KLayout deck that signoff runs (K) and the drc section of Magic's
# technology file (M).
RULES = (
    Rule("n/psdm.5a", 125),  # nsdm or psdm encloses diff (L)
    Rule("n/psdm.5b", 125),  # nsdm or psdm encloses tap (L)
    Rule("nsdm_psdm_overlap", 0),  # nsdm and psdm never overlap over tap (K holds diff to it)
    Rule("hvdifftap.21", 0),  # diff and tap never straddle hvi (L)
    Rule("hvdifftap.22", 180),  # hvi encloses diff and tap (L)
    Rule("hvpoly.14", 0),  # poly never straddles hvi (L)
    Rule("hvntm.3", 185),  # hvntm encloses MV n+ diff (L)
    Rule("hvdifftap.17", 330),  # HV nwell encloses MV p+ diff (L, M)
    Rule("hvdifftap.19", 330),  # HV nwell encloses MV n+ tap (L, M)
    Rule("rpm.3", 200),  # urpm encloses precision resistor poly (L)
    Rule("rpm.4", 110),  # psdm encloses precision resistor poly (L)
    Rule("rpm.5", 95),  # npc encloses precision resistor poly (L)
)

Fault = namedtuple("Fault", "rule x y text")


class Cell:
    def __init__(self, layout, top):
        self.name = top.name
        self.dbu_um = layout.dbu
        self.layers = {name: flattened(layout, top, LAYERS[name]) for name in LAYERS}
        diff = self.layers["diff"]
        tap = self.layers["tap"]
        hvi = self.layers["hvi"]
        nsdm = self.layers["nsdm"]
        psdm = self.layers["psdm"]
        self.mv_n_diff = diff.interacting(hvi).overlapping(nsdm)
        self.mv_p_diff = diff.interacting(hvi).overlapping(psdm)
        self.mv_n_tap = tap.interacting(hvi).overlapping(nsdm)
        poly = self.layers["poly"]
        self.resistor_poly = poly.interacting(self.layers["poly_rs"]).overlapping(self.layers["urpm"])

    def to_dbu(self, rule):
        return to_dbu(rule.value_nm, self.dbu_um, self.name, f"{rule.name} ({rule.value_nm} nm)")

    def um(self, value):
        return value * self.dbu_um


def middle(box):
    return box.center().x, box.center().y


def outside_faults(rule, inner, inner_name, outer, outer_name):
    faults = []
    for piece in inner.each():
        piece = db.Region(piece)
        spill = piece - outer
        if spill.is_empty():
            continue
        if (piece & outer).is_empty():
            text = f"{inner_name} has no {outer_name}"
            faults.append(Fault(rule.name, *middle(piece.bbox()), text))
            continue
        for part in spill.each():
            text = f"part of {inner_name} lies outside {outer_name}"
            faults.append(Fault(rule.name, *middle(part.bbox()), text))
    return faults


def distance_faults(cell, rule, inner, inner_name, outer, outer_name):
    limit = cell.to_dbu(rule)
    pairs = outer.enclosing_check(inner, limit, metrics=db.Region.Euclidian)
    faults = []
    for pair in pairs.each():
        text = (
            f"{outer_name} encloses {inner_name} by {cell.um(pair.distance()):.3f} um, "
            f"needs {rule.value_nm / 1000.0:.3f}"
        )
        faults.append(Fault(rule.name, *middle(pair.second.bbox()), text))
    return faults


def enclosure_faults(cell, rule, inner, inner_name, outer, outer_name):
    faults = outside_faults(rule, inner, inner_name, outer, outer_name)
    return faults + distance_faults(cell, rule, inner, inner_name, outer, outer_name)


def implant_faults(cell, rule, name):
    pieces = cell.layers[name]
    faults = []
    bare = pieces.not_overlapping(cell.layers["nsdm"]).not_overlapping(cell.layers["psdm"])
    for piece in bare.each():
        text = f"{name} has neither nsdm nor psdm"
        faults.append(Fault(rule.name, *middle(piece.bbox()), text))
    for implant in ("nsdm", "psdm"):
        outer = cell.layers[implant]
        faults += enclosure_faults(cell, rule, pieces.overlapping(outer), name, outer, implant)
    return faults


# The kit exempts an edge where diff butts tap from n/psdm.5a and .5b and
# Magic keeps hvntm off a butted p+ tap; this check has no such exemption
# and reports a butted junction as a fault.
def check_diff_implant(cell, rule):
    return implant_faults(cell, rule, "diff")


def check_tap_implant(cell, rule):
    return implant_faults(cell, rule, "tap")


# The deck that signoff runs holds diff to this rule; hold tap to it here.
def check_implant_overlap(cell, rule):
    faults = []
    both = cell.layers["nsdm"] & cell.layers["psdm"]
    for part in (cell.layers["tap"] & both).each():
        text = "nsdm and psdm overlap over tap"
        faults.append(Fault(rule.name, *middle(part.bbox()), text))
    return faults


def straddle_faults(cell, rule, names):
    hvi = cell.layers["hvi"]
    faults = []
    for name in names:
        for piece in cell.layers[name].interacting(hvi).each():
            spill = db.Region(piece) - hvi
            for part in spill.each():
                text = f"{name} straddles the hvi edge"
                faults.append(Fault(rule.name, *middle(part.bbox()), text))
    return faults


def check_hvi_straddle(cell, rule):
    return straddle_faults(cell, rule, ("diff", "tap"))


def check_poly_straddle(cell, rule):
    return straddle_faults(cell, rule, ("poly",))


def check_hvi_enclosure(cell, rule):
    hvi = cell.layers["hvi"]
    faults = []
    for name in ("diff", "tap"):
        pieces = cell.layers[name].interacting(hvi)
        faults += distance_faults(cell, rule, pieces, name, hvi, "hvi")
    return faults


# The older deck selects hvntm.3's diff with nwell and hvi, which no n+
# device has; select MV n+ diff by nsdm instead.
def check_hvntm(cell, rule):
    return enclosure_faults(
        cell, rule, cell.mv_n_diff, "MV n+ diff", cell.layers["hvntm"], "hvntm"
    )


# Measure against nwell alone. The sign-off deck's nwell.9 keeps every
# nwell that overlaps hvi inside the HV markers, so nwell there is HV nwell.
def check_nwell_p_diff(cell, rule):
    return enclosure_faults(
        cell, rule, cell.mv_p_diff, "MV p+ diff", cell.layers["nwell"], "nwell"
    )


def check_nwell_n_tap(cell, rule):
    return enclosure_faults(
        cell, rule, cell.mv_n_tap, "MV n+ tap", cell.layers["nwell"], "nwell"
    )


# The older deck writes rpm.3 to rpm.5 for rpm and the body alone. Hold
# xhigh_po's urpm to the same values, and the whole resistor poly, heads
# included, as the kit's device generator draws them. Poly with the body
# marker and no urpm is a generic poly resistor, which these rules leave out.
def resistor_faults(cell, rule, layer):
    return enclosure_faults(
        cell, rule, cell.resistor_poly, "resistor poly", cell.layers[layer], layer
    )


def check_resistor_urpm(cell, rule):
    return resistor_faults(cell, rule, "urpm")


def check_resistor_psdm(cell, rule):
    return resistor_faults(cell, rule, "psdm")


def check_resistor_npc(cell, rule):
    return resistor_faults(cell, rule, "npc")


CHECKS = {
    "n/psdm.5a": check_diff_implant,
    "n/psdm.5b": check_tap_implant,
    "nsdm_psdm_overlap": check_implant_overlap,
    "hvdifftap.21": check_hvi_straddle,
    "hvdifftap.22": check_hvi_enclosure,
    "hvpoly.14": check_poly_straddle,
    "hvntm.3": check_hvntm,
    "hvdifftap.17": check_nwell_p_diff,
    "hvdifftap.19": check_nwell_n_tap,
    "rpm.3": check_resistor_urpm,
    "rpm.4": check_resistor_psdm,
    "rpm.5": check_resistor_npc,
}


def check_file(path):
    layout, top = load(path)
    cell = Cell(layout, top)
    if top.bbox().empty():
        raise CheckError(f"{path}: nothing is drawn in {cell.name}")
    if cell.layers["diff"].is_empty() and cell.layers["tap"].is_empty():
        others = [name for name, region in cell.layers.items() if not region.is_empty()]
        if others:
            raise CheckError(f"{path}: no diff and no tap in {cell.name}, but {', '.join(others)}")
        print(f"implant check passed: {cell.name} (no diff, tap, implant or well is drawn)")
        return 0
    faults = []
    for rule in RULES:
        found = CHECKS[rule.name](cell, rule)
        faults += sorted(found, key=lambda fault: (fault.x, fault.y, fault.text))
    for fault in faults:
        print(f"{fault.rule} {cell.name} at ({cell.um(fault.x):.3f}, "
              f"{cell.um(fault.y):.3f}): {fault.text}")
    if faults:
        noun = "fault" if len(faults) == 1 else "faults"
        print(f"implant check failed: {cell.name}, {len(faults)} {noun}")
        return 1
    print(f"implant check passed: {cell.name}")
    return 0


def main(arguments):
    if not arguments:
        print("usage: implant_check.py CELL.gds [more.gds ...]", file=sys.stderr)
        return 2
    return check_each("implant check", arguments, check_file)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
