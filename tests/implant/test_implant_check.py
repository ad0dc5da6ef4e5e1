import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "implant_check.py"
CLEAN = Path(os.environ.get("IMPLANT_CLEAN_GDS", ROOT / "build" / "mir114.gds"))
CLEAN_PMOS = Path(os.environ.get("IMPLANT_CLEAN_PMOS_GDS", ROOT / "build" / "pmir114.gds"))
CLEAN_RESISTORS = Path(os.environ.get("IMPLANT_RESISTOR_GDS", ROOT / "build" / "rarray_xhigh_12_ab.gds"))

sys.path.insert(0, str(ROOT / "scripts"))
from implant_check import LAYERS  # noqa: E402


# rule, layer whose edge is pulled in, layers of the pieces it encloses, rule value in nm
PULLS = (
    ("n/psdm.5a", "nsdm", ("diff",), 125),
    ("n/psdm.5b", "psdm", ("tap",), 125),
    ("hvdifftap.22", "hvi", ("diff", "tap"), 180),
    ("hvntm.3", "hvntm", ("diff",), 185),
)

# rule, implant moved onto the other one, pieces then wrapped in nwell, their name, rule value in nm
WELLS = (
    ("hvdifftap.17", "nsdm", "psdm", "diff", "MV p+ diff", 330),
    ("hvdifftap.19", "psdm", "nsdm", "tap", "MV n+ tap", 330),
)

# rule, layer removed, fault text
REMOVALS = (
    ("hvntm.3", "hvntm", "MV n+ diff has no hvntm"),
    ("n/psdm.5a", "nsdm", "diff has neither nsdm nor psdm"),
)

# the PMOS cell's own well, p+ diff and n+ tap, in the same forms
PMOS_PULLS = (
    ("n/psdm.5a", "psdm", ("diff",), 125),
    ("n/psdm.5b", "nsdm", ("tap",), 125),
    ("hvdifftap.22", "hvi", ("diff", "tap"), 180),
    ("hvdifftap.17", "nwell", ("diff",), 330),
    ("hvdifftap.19", "nwell", ("tap",), 330),
)

PMOS_REMOVALS = (
    ("hvdifftap.17", "nwell", "MV p+ diff has no nwell"),
    ("hvdifftap.19", "nwell", "MV n+ tap has no nwell"),
    ("n/psdm.5a", "psdm", "diff has neither nsdm nor psdm"),
    ("n/psdm.5b", "nsdm", "tap has neither nsdm nor psdm"),
)

# rule, layer whose top edge is pulled down towards the resistor poly, rule value in nm
RESISTOR_PULLS = (
    ("rpm.3", "urpm", 200),
    ("rpm.4", "psdm", 110),
    ("rpm.5", "npc", 95),
)

STRADDLE_NM = 100


def to_dbu(layout, nm):
    return int(round(nm / (layout.dbu * 1000.0)))


def shapes(layout, top, name):
    return top.shapes(layout.layer(*LAYERS[name]))


def region(layout, top, name):
    return db.Region(shapes(layout, top, name)).merged()


def replace(layout, top, name, new):
    target = shapes(layout, top, name)
    target.clear()
    target.insert(new)


def pull(layer, piece_layers, enclosure_nm):
    def edit(layout, top):
        outer = region(layout, top, layer)
        pieces = db.Region()
        for name in piece_layers:
            pieces += region(layout, top, name).overlapping(outer)
        boxes = [polygon.bbox() for polygon in pieces.each()]
        piece = min(boxes, key=lambda box: (box.left, box.bottom))
        # reach a micron past the piece so that the notch's corners stay clear of it
        margin = to_dbu(layout, 1000)
        cut = db.Box(
            outer.bbox().left - margin,
            piece.bottom - margin,
            piece.left - to_dbu(layout, enclosure_nm),
            piece.top + margin,
        )
        replace(layout, top, layer, outer - db.Region(cut))
    return edit


def pull_top(layer, piece_layer, enclosure_nm):
    def edit(layout, top):
        outer = region(layout, top, layer)
        box = outer.bbox()
        margin = to_dbu(layout, 1000)
        edge = region(layout, top, piece_layer).overlapping(outer).bbox().top + to_dbu(layout, enclosure_nm)
        cut = db.Box(box.left - margin, edge, box.right + margin, box.top + margin)
        replace(layout, top, layer, outer - db.Region(cut))
    return edit


def keep_only_around(layer, piece_layer, enclosure_nm):
    def edit(layout, top):
        around = region(layout, top, piece_layer).sized(to_dbu(layout, enclosure_nm))
        replace(layout, top, layer, region(layout, top, layer) & around)
    return edit


def cut_over_middle(layer, piece_layer, side_nm):
    def edit(layout, top):
        pieces = sorted((p.bbox() for p in region(layout, top, piece_layer).each()), key=lambda b: b.left)
        piece = pieces[len(pieces) // 2]
        side = to_dbu(layout, side_nm)
        cut = db.Box(piece.left - side, piece.bottom - side, piece.right + side, piece.top + side)
        replace(layout, top, layer, region(layout, top, layer) - db.Region(cut))
    return edit


def remove(layer):
    def edit(layout, top):
        shapes(layout, top, layer).clear()
    return edit


def copy(source, target):
    def edit(layout, top):
        replace(layout, top, target, region(layout, top, target) + region(layout, top, source))
    return edit


def move(source, target):
    def edit(layout, top):
        copy(source, target)(layout, top)
        remove(source)(layout, top)
    return edit


def wrap(piece_layer, layer, enclosure_nm):
    def edit(layout, top):
        grown = region(layout, top, piece_layer).sized(to_dbu(layout, enclosure_nm))
        replace(layout, top, layer, region(layout, top, layer) + grown)
    return edit


def add_plate(layout, top):
    top.shapes(layout.layer(89, 44)).insert(db.Box(0, 0, to_dbu(layout, 5000), to_dbu(layout, 5000)))


class CheckCase(unittest.TestCase):
    clean = CLEAN
    variable = "IMPLANT_CLEAN_GDS"

    def setUp(self):
        if not self.clean.is_file():
            self.fail(f"clean GDS {self.clean} is missing; build it or set {self.variable}")
        self.folder = tempfile.TemporaryDirectory(prefix="implant_check_")
        self.addCleanup(self.folder.cleanup)
        layout = db.Layout()
        layout.read(str(self.clean))
        self.cell = layout.top_cell().name

    def run_check(self, *paths):
        command = [sys.executable, str(SCRIPT), *map(str, paths)]
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    def edited(self, name, *edits):
        layout = db.Layout()
        layout.read(str(self.clean))
        top = layout.top_cell()
        top.flatten(-1, True)
        for edit in edits:
            edit(layout, top)
        path = Path(self.folder.name) / f"{name}.gds"
        layout.write(str(path))
        return path

    def assert_passes(self, path):
        result = self.run_check(path)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout, f"implant check passed: {self.cell}\n")

    def assert_fault(self, path, rule, text):
        result = self.run_check(path)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        hits = [line for line in lines if line.startswith(f"{rule} {self.cell} at (")]
        self.assertTrue(hits, result.stdout)
        self.assertTrue(any(text in line for line in hits), result.stdout)
        summary = rf"^implant check failed: {self.cell}, {len(lines) - 1} faults?$"
        self.assertRegex(lines[-1], summary)

    def assert_error(self, path):
        result = self.run_check(path)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^implant check error: .+\n$")
        return result.stderr


class MosCases:
    """Planted cases on a MOS cell, which a subclass names along with its cases."""

    def test_clean_cell_passes(self):
        self.assert_passes(self.clean)

    def test_pulled_edges(self):
        for rule, layer, piece_layers, value in self.pulls:
            with self.subTest(rule=rule, at="limit"):
                self.assert_passes(self.edited("limit", pull(layer, piece_layers, value)))
            with self.subTest(rule=rule, at="short"):
                path = self.edited("short", pull(layer, piece_layers, value - 5))
                text = f"by {(value - 5) / 1000:.3f} um, needs {value / 1000:.3f}"
                self.assert_fault(path, rule, text)

    def test_removed_layers(self):
        for rule, layer, text in self.removals:
            with self.subTest(rule=rule, layer=layer):
                self.assert_fault(self.edited(f"no_{layer}", remove(layer)), rule, text)

    def test_straddled_hvi(self):
        path = self.edited("straddle", pull("hvi", ("diff", "tap"), -STRADDLE_NM))
        self.assert_fault(path, "hvdifftap.21", "straddles the hvi edge")

    def test_overlapping_implants(self):
        path = self.edited("overlap", copy(*self.overlap))
        self.assert_fault(path, "nsdm_psdm_overlap", "nsdm and psdm overlap over tap")

    def test_poly_straddles_hvi(self):
        def shrink(layout, top):
            difftap = region(layout, top, "diff") + region(layout, top, "tap")
            replace(layout, top, "hvi", db.Region(difftap.bbox()).sized(to_dbu(layout, 185)))
        self.assert_fault(self.edited("poly_out", shrink), "hvpoly.14", "poly straddles the hvi edge")


class ImplantCheckTest(MosCases, CheckCase):
    clean = CLEAN
    variable = "IMPLANT_CLEAN_GDS"
    pulls = PULLS
    removals = REMOVALS
    # the substrate tap's psdm copied onto nsdm
    overlap = ("psdm", "nsdm")

    def test_wells(self):
        for rule, source, target, piece_layer, piece_name, value in WELLS:
            with self.subTest(rule=rule, at="limit"):
                well = wrap(piece_layer, "nwell", value)
                self.assert_passes(self.edited("limit", move(source, target), well))
            with self.subTest(rule=rule, at="short"):
                well = wrap(piece_layer, "nwell", value - 5)
                path = self.edited("short", move(source, target), well)
                text = f"nwell encloses {piece_name} by {(value - 5) / 1000:.3f} um"
                self.assert_fault(path, rule, text)

    def test_wells_missing(self):
        for rule, source, target, _, piece_name, _ in WELLS:
            with self.subTest(rule=rule):
                path = self.edited("no_well", move(source, target))
                self.assert_fault(path, rule, f"{piece_name} has no nwell")

    def test_missing_file(self):
        message = self.assert_error(Path(self.folder.name) / "absent.gds")
        self.assertIn("no such file", message)

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_text("not a stream\n")
        self.assertIn("not a GDS stream", self.assert_error(path))

    def test_truncated_file(self):
        path = Path(self.folder.name) / "truncated.gds"
        data = self.clean.read_bytes()
        path.write_bytes(data[: len(data) // 2])
        self.assertIn("unreadable GDS", self.assert_error(path))

    def test_no_top_cell(self):
        path = Path(self.folder.name) / "empty.gds"
        db.Layout().write(str(path))
        self.assertIn("no top cell", self.assert_error(path))

    def test_two_top_cells(self):
        path = self.edited("two_tops", lambda layout, top: layout.create_cell("stray"))
        self.assertIn("2 top cells", self.assert_error(path))

    def test_coarse_database_unit(self):
        def coarsen(layout, top):
            layout.dbu = 0.01
        self.assertIn("does not divide", self.assert_error(self.edited("coarse", coarsen)))

    def test_no_diff_or_tap(self):
        path = self.edited("bare", remove("diff"), remove("tap"))
        self.assertIn("no diff and no tap", self.assert_error(path))

    def test_cell_without_devices(self):
        plates = self.edited("plates", *(remove(name) for name in LAYERS), add_plate)
        result = self.run_check(plates)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout, f"implant check passed: {self.cell} (no diff, tap, implant or well is drawn)\n")

    def test_implant_without_devices(self):
        for layer in ("nsdm", "psdm", "hvi", "hvntm", "nwell", "poly"):
            with self.subTest(layer=layer):
                def add_box(layout, top):
                    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(0, 0, to_dbu(layout, 1000), to_dbu(layout, 1000)))
                bare = (remove(name) for name in LAYERS)
                path = self.edited(f"only_{layer}", *bare, add_plate, add_box)
                self.assertIn(f"no diff and no tap in {self.cell}, but {layer}", self.assert_error(path))

    def test_nothing_drawn(self):
        def clear(layout, top):
            top.clear_shapes()
        self.assertIn("nothing is drawn", self.assert_error(self.edited("blank", clear)))

    def test_error_outranks_fault(self):
        faulty = self.edited("no_hvntm", remove("hvntm"))
        result = self.run_check(faulty, Path(self.folder.name) / "absent.gds")
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("hvntm.3", result.stdout)


class PmosImplantCheckTest(MosCases, CheckCase):
    clean = CLEAN_PMOS
    variable = "IMPLANT_CLEAN_PMOS_GDS"
    pulls = PMOS_PULLS
    removals = PMOS_REMOVALS
    # the well tap's nsdm copied onto psdm
    overlap = ("nsdm", "psdm")

    def test_clean_cell_has_no_hvntm(self):
        layout = db.Layout()
        layout.read(str(self.clean))
        self.assertTrue(region(layout, layout.top_cell(), "hvntm").is_empty())
        self.assert_passes(self.clean)


class ResistorImplantTest(CheckCase):
    clean = CLEAN_RESISTORS
    variable = "IMPLANT_RESISTOR_GDS"

    def test_clean_cell_passes(self):
        self.assert_passes(self.clean)

    def test_pulled_edges(self):
        for rule, layer, value in RESISTOR_PULLS:
            with self.subTest(rule=rule, at="limit"):
                self.assert_passes(self.edited("limit", pull_top(layer, "poly", value)))
            with self.subTest(rule=rule, at="short"):
                path = self.edited("short", pull_top(layer, "poly", value - 5))
                text = f"{layer} encloses resistor poly by {(value - 5) / 1000:.3f} um, needs {value / 1000:.3f}"
                self.assert_fault(path, rule, text)

    def test_psdm_left_on_the_tap_alone(self):
        path = self.edited("tap_psdm", keep_only_around("psdm", "tap", 125))
        self.assert_fault(path, "rpm.4", "resistor poly has no psdm")

    def test_implant_missing_over_one_stripe(self):
        # gaps as wide as the layers' own spacing rules, which the deck would otherwise flag
        for rule, layer, side in (("rpm.4", "psdm", 15), ("rpm.5", "npc", 5)):
            with self.subTest(rule=rule):
                path = self.edited(f"gap_{layer}", cut_over_middle(layer, "poly", side))
                self.assert_fault(path, rule, "resistor poly has no " + layer)

    def test_poly_partly_outside_urpm(self):
        path = self.edited("urpm_gap", cut_over_middle("urpm", "poly", -100))
        self.assert_fault(path, "rpm.3", "part of resistor poly lies outside urpm")


if __name__ == "__main__":
    unittest.main()
