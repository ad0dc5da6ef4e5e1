import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest
from collections import namedtuple
from pathlib import Path

import klayout.db as db

import layouts

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "layout_check.py"
CLEAN = Path(os.environ.get("LAYOUT_CLEAN_GDS", ROOT / "build" / "mir114.gds"))

sys.path.insert(0, str(ROOT / "scripts"))
import layout_check  # noqa: E402

FAULT = re.compile(
    r"^(\w+): (ring is not closed|dummy missing) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um: (.+)$"
)
DEVICE_LAYERS = ("diff", "poly", "licon", "li", "mcon")
RESISTOR_UNITS = 6
GRID = 5
ACTIVE = ("gate",) * 4

Fault = namedtuple("Fault", "cell kind x y text")


def um(nm):
    return nm / 1000.0


class Run:
    def __init__(self, status, stdout, stderr):
        self.status = status
        self.stdout = stdout
        self.stderr = stderr
        matches = (FAULT.match(line) for line in stdout.splitlines())
        self.faults = [
            Fault(match[1], match[2], float(match[3]), float(match[4]), match[5])
            for match in matches if match
        ]


class LayoutCheckCase(unittest.TestCase):
    def setUp(self):
        if not CLEAN.is_file():
            self.fail(f"clean GDS {CLEAN} is missing; build it or set LAYOUT_CLEAN_GDS")
        folder = tempfile.TemporaryDirectory(prefix="layout_check_")
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        layout = db.Layout()
        layout.read(str(CLEAN))
        self.cell = layout.top_cell().name
        self.middle = layout.top_cell().dbbox().center().x

    def path(self, name):
        return self.folder / f"{name}.gds"

    def run_check(self, *arguments):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = layout_check.main([str(argument) for argument in arguments])
        return Run(status, stdout.getvalue(), stderr.getvalue())

    def assert_passes(self, cell, *arguments):
        result = self.run_check(*arguments)
        self.assertEqual(result.status, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout, f"layout check passed: {cell}\n")

    def assert_faults(self, cell, count, *arguments):
        result = self.run_check(*arguments)
        self.assertEqual(result.status, 1, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(result.faults), len(lines) - 1, result.stdout)
        self.assertEqual(len(result.faults), count, result.stdout)
        noun = "fault" if count == 1 else "faults"
        self.assertEqual(lines[-1], f"layout check failed: {cell}, {count} {noun}")
        for fault in result.faults:
            self.assertEqual(fault.cell, cell)
        return result.faults

    def assert_error(self, *arguments):
        result = self.run_check(*arguments)
        self.assertEqual(result.status, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^layout check error: .+\n$")
        return result.stderr


class MirrorDummyTest(LayoutCheckCase):
    def without_dummies(self, name, ends):
        layout = db.Layout()
        layout.read(str(CLEAN))
        top = layout.top_cell()
        top.flatten(True)
        gates = layouts.region(layout, top, "poly") & layouts.region(layout, top, "diff")
        boxes = sorted((gate.bbox() for gate in gates.each()), key=lambda box: box.left)
        # keep the substrate strip below the row
        floor = layouts.region(layout, top, "tap").bbox().top
        bounds = top.bbox()
        cuts = {
            "left": db.Box(bounds.left, floor, boxes[0].right, bounds.top),
            "right": db.Box(boxes[-1].left, floor, bounds.right, bounds.top),
        }
        for end in ends:
            layouts.cut(layout, top, DEVICE_LAYERS, cuts[end])
        path = self.path(name)
        layout.write(str(path))
        return path

    def test_clean_mirror_passes(self):
        self.assert_passes(self.cell, CLEAN, "--dummies", 1)

    def test_second_dummy_missing(self):
        left, right = self.assert_faults(self.cell, 2, CLEAN, "--dummies", 2)
        self.assertEqual((left.kind, right.kind), ("dummy missing", "dummy missing"))
        self.assertIn("finger 2 from the left end of a row of 14 fingers", left.text)
        self.assertIn("finger 2 from the right end of a row of 14 fingers", right.text)
        self.assertLess(left.x, self.middle)
        self.assertGreater(right.x, self.middle)

    def test_dummies_deleted(self):
        path = self.without_dummies("bare", ("left", "right"))
        faults = self.assert_faults(self.cell, 2, path, "--dummies", 1)
        for fault, end in zip(faults, ("left", "right")):
            self.assertEqual(fault.kind, "dummy missing")
            self.assertIn(f"finger 1 from the {end} end of a row of 12 fingers", fault.text)

    def test_dummy_deleted_at_each_end(self):
        for end, side in (("left", -1), ("right", 1)):
            with self.subTest(end=end):
                path = self.without_dummies(f"no_{end}", (end,))
                fault, = self.assert_faults(self.cell, 1, path, "--dummies", 1)
                self.assertEqual(fault.kind, "dummy missing")
                self.assertIn(f"finger 1 from the {end} end of a row of 13 fingers", fault.text)
                self.assertGreater(side * (fault.x - self.middle), 0)

    def test_mirror_has_no_ring(self):
        self.assertIn("--ring ptap: no ring around", self.assert_error(CLEAN, "--ring", "ptap"))


def cut_side(layers, side):
    def edit(layout, top, ring):
        layouts.cut(layout, top, layers, layouts.side_cut(ring, side))
    return edit


def pull_dnwell(side, distance):
    def edit(layout, top, ring):
        dnwell = layouts.region(layout, top, "dnwell").bbox()
        if side == "left":
            dnwell.left += distance
        else:
            dnwell.right -= distance
        layouts.replace(layout, top, "dnwell", db.Region(dnwell))
    return edit


def outside_gate(layout, top, ring):
    layouts.gate(layout, top, ring.right + 2000, ring.bottom)


class RingTest(LayoutCheckCase):
    def ring(self, name, **options):
        path = self.path(name)
        cell = layouts.ring_around(CLEAN, path, **options)
        return cell, path

    def ring_centre(self, side):
        layout = db.Layout()
        layout.read(str(CLEAN))
        ring = layouts.ring_outline(layout.top_cell().bbox())
        return um(ring.left if side == "left" else ring.right)

    def test_clean_ring_passes(self):
        cell, path = self.ring("ring")
        self.assert_passes(cell, path, "--ring", "ptap", "--dummies", 1)

    def test_tap_gap_on_each_side(self):
        for side in ("left", "right"):
            with self.subTest(side=side):
                cell, path = self.ring(f"tap_{side}", edits=(cut_side(("tap",), side),))
                fault, = self.assert_faults(cell, 1, path, "--ring", "ptap")
                self.assertEqual(fault.kind, "ring is not closed")
                self.assertEqual(fault.text, "the ptap ring has a gap")
                self.assertAlmostEqual(fault.x, self.ring_centre(side))

    def test_tap_gaps_on_both_sides(self):
        edits = (cut_side(("tap",), "left"), cut_side(("tap",), "right"))
        cell, path = self.ring("tap_both", edits=edits)
        faults = self.assert_faults(cell, 2, path, "--ring", "ptap")
        for fault, side in zip(faults, ("left", "right")):
            self.assertAlmostEqual(fault.x, self.ring_centre(side))

    def test_met1_gap(self):
        for side in ("left", "right"):
            with self.subTest(side=side):
                cell, path = self.ring(f"met1_{side}", edits=(cut_side(("met1",), side),))
                faults = self.assert_faults(cell, 2, path, "--ring", "ptap")
                texts = {fault.text for fault in faults}
                self.assertIn("met1 over the ptap ring has a gap", texts)
                # the mcons under the cut lose their met1 and leave a gap too
                self.assertIn("mcons on the ptap ring are more than 0.190 um apart", texts)
                for fault in faults:
                    self.assertAlmostEqual(fault.x, self.ring_centre(side))

    def test_licon_spacing(self):
        spacing = layouts.LICON_SPACING
        for side in ("left", "right"):
            for gap in (spacing - GRID, spacing):
                with self.subTest(side=side, gap=gap):
                    cell, path = self.ring(f"licon_{side}_{gap}", licon_gaps={side: (5, gap)})
                    self.assert_passes(cell, path, "--ring", "ptap")
            with self.subTest(side=side, gap=spacing + GRID):
                cell, path = self.ring(f"licon_{side}_wide", licon_gaps={side: (5, spacing + GRID)})
                fault, = self.assert_faults(cell, 1, path, "--ring", "ptap")
                self.assertEqual(fault.text, "licons on the ptap ring are more than 0.170 um apart")
                self.assertAlmostEqual(fault.x, self.ring_centre(side))

    def test_mcon_spacing(self):
        spacing = layouts.MCON_SPACING
        for gap in (spacing - GRID, spacing):
            with self.subTest(gap=gap):
                cell, path = self.ring(f"mcon_{gap}", mcon_gaps={"right": (3, gap)})
                self.assert_passes(cell, path, "--ring", "ptap")
        cell, path = self.ring("mcon_wide", mcon_gaps={"right": (3, spacing + GRID)})
        fault, = self.assert_faults(cell, 1, path, "--ring", "ptap")
        self.assertEqual(fault.text, "mcons on the ptap ring are more than 0.190 um apart")
        self.assertAlmostEqual(fault.x, self.ring_centre("right"))

    def test_gate_outside_ring(self):
        cell, path = self.ring("outside", edits=(outside_gate,))
        fault, = self.assert_faults(cell, 1, path, "--ring", "ptap")
        self.assertEqual(fault.kind, "ring is not closed")
        self.assertEqual(fault.text, "a gate is not inside the ptap ring")
        self.assertGreater(fault.x, self.ring_centre("right"))

    def test_ntap_ring(self):
        cell, path = self.ring("ntap", kind="ntap")
        self.assert_passes(cell, path, "--ring", "ntap", "--dummies", 1)
        self.assertIn("--ring ptap: no ring around", self.assert_error(path, "--ring", "ptap"))
        self.assertIn("--ring dnwell: no dnwell", self.assert_error(path, "--ring", "dnwell"))

    def test_ptap_ring_is_not_ntap(self):
        _, path = self.ring("ptap")
        self.assertIn("--ring ntap: no ntap", self.assert_error(path, "--ring", "ntap"))

    def test_dnwell_ring(self):
        cell, path = self.ring("dnwell", kind="dnwell")
        self.assert_passes(cell, path, "--ring", "dnwell")
        # pull the edge into the ring's hole, past the nwell but clear of the mirror
        distance = layouts.NWELL_ENCLOSURE + 70
        for side in ("left", "right"):
            with self.subTest(side=side):
                cell, path = self.ring(f"dnwell_{side}", kind="dnwell",
                                       edits=(pull_dnwell(side, distance),))
                fault, = self.assert_faults(cell, 1, path, "--ring", "dnwell")
                self.assertEqual(fault.text, "the dnwell edge is not under the ring's nwell")
                expected = self.ring_centre(side) + um(distance) * (1 if side == "left" else -1)
                self.assertAlmostEqual(fault.x, expected)

    def test_gate_outside_dnwell(self):
        cell, path = self.ring("dnwell_outside", kind="dnwell", edits=(outside_gate,))
        faults = self.assert_faults(cell, 2, path, "--ring", "dnwell")
        texts = {fault.text for fault in faults}
        self.assertEqual(texts, {"a gate is not inside the dnwell ring",
                                 "a gate is not inside the dnwell"})


class MosRowTest(LayoutCheckCase):
    def row(self, name, ties):
        path = self.path(name)
        return layouts.mos_row(path, ties), path

    def test_tied_dummies_pass(self):
        cell, path = self.row("tied", ("source",) + ACTIVE + ("source",))
        self.assert_passes(cell, path, "--dummies", 1)

    def test_diode_connected_end_finger(self):
        for end, ties in (("left", ("drain",) + ACTIVE + ("source",)),
                          ("right", ("source",) + ACTIVE + ("drain",))):
            with self.subTest(end=end):
                cell, path = self.row(f"diode_{end}", ties)
                fault, = self.assert_faults(cell, 1, path, "--dummies", 1)
                self.assertIn(f"finger 1 from the {end} end of a row of 6 fingers", fault.text)
                self.assertIn("has its gate on a net other than the row's source", fault.text)

    def test_unknown_source(self):
        _, path = self.row("single", ("gate",))
        message = self.assert_error(path, "--dummies", 1)
        self.assertIn("the source of the row of 1 finger", message)


class ResistorRowTest(LayoutCheckCase):
    def row(self, name, floating=()):
        path = self.path(name)
        return layouts.resistor_row(path, RESISTOR_UNITS, floating), path

    def test_tied_dummies_pass(self):
        cell, path = self.row("tied")
        self.assert_passes(cell, path, "--dummies", 1)

    def test_floating_dummy_at_each_end(self):
        for end in ("left", "right"):
            with self.subTest(end=end):
                cell, path = self.row(f"floating_{end}", (end,))
                fault, = self.assert_faults(cell, 1, path, "--dummies", 1)
                self.assertEqual(fault.kind, "dummy missing")
                text = f"stripe 1 from the {end} end of a row of {RESISTOR_UNITS} stripes"
                self.assertIn(text, fault.text)

    def test_no_substrate_tap(self):
        _, path = self.row("tied")
        layout = db.Layout()
        layout.read(str(path))
        layouts.shapes(layout, layout.top_cell(), "tap").clear()
        layout.write(str(path))
        self.assertIn("no substrate tap", self.assert_error(path, "--dummies", 1))

    def test_second_dummy_missing(self):
        cell, path = self.row("tied")
        left, right = self.assert_faults(cell, 2, path, "--dummies", 2)
        self.assertIn("stripe 2 from the left end", left.text)
        self.assertIn("stripe 2 from the right end", right.text)


class InputTest(LayoutCheckCase):
    def test_missing_file(self):
        message = self.assert_error(self.path("absent"), "--dummies", 1)
        self.assertIn("no such file", message)

    def test_garbled_file(self):
        path = self.path("garbled")
        path.write_text("not a stream\n")
        self.assertIn("not a GDS stream", self.assert_error(path, "--dummies", 1))

    def test_truncated_file(self):
        path = self.path("truncated")
        data = CLEAN.read_bytes()
        path.write_bytes(data[: len(data) // 2])
        self.assertIn("unreadable GDS", self.assert_error(path, "--dummies", 1))

    def test_two_top_cells(self):
        layout = db.Layout()
        layout.read(str(CLEAN))
        layout.create_cell("stray")
        path = self.path("two_tops")
        layout.write(str(path))
        self.assertIn("2 top cells", self.assert_error(path, "--dummies", 1))

    def test_no_device(self):
        layout = db.Layout()
        top = layout.create_cell("tap_only")
        layouts.shapes(layout, top, "tap").insert(db.Box(0, 0, 1000, 400))
        path = self.path("tap_only")
        layout.write(str(path))
        message = self.assert_error(path, "--ring", "ptap")
        self.assertIn("no gate, resistor body or MIM plate in tap_only", message)

    def test_bad_arguments(self):
        cases = (
            (("--ring", "ptap", CLEAN), "must follow the GDS file"),
            ((CLEAN,), "nothing to check"),
            ((CLEAN, "--ring", "nokit"), "allowed kinds are ptap, ntap and dnwell"),
            ((CLEAN, "--ring", "ptap", "--ring", "ptap"), "given twice"),
            ((CLEAN, "--dummies", "0"), "whole number of at least 1"),
            ((CLEAN, "--dummies", "two"), "whole number of at least 1"),
            ((CLEAN, "--dummies", 1, "--dummies", 2), "given twice"),
            ((CLEAN, "--dummies"), "needs a value"),
            ((CLEAN, "--dumies", 1), "unknown option"),
        )
        for arguments, text in cases:
            with self.subTest(arguments=arguments):
                self.assertIn(text, self.assert_error(*arguments))

    def test_options_apply_to_their_cell(self):
        result = self.run_check(CLEAN, "--dummies", 1, CLEAN, "--dummies", 2)
        self.assertEqual(result.status, 1, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], f"layout check passed: {self.cell}")
        self.assertEqual(lines[-1], f"layout check failed: {self.cell}, 2 faults")

    def test_error_outranks_fault(self):
        result = self.run_check(CLEAN, "--dummies", 2, self.path("absent"), "--dummies", 1)
        self.assertEqual(result.status, 2, result.stdout + result.stderr)
        self.assertIn("dummy missing", result.stdout)
        self.assertIn("layout check error:", result.stderr)

    def test_command_line(self):
        def run(*arguments):
            command = [sys.executable, str(SCRIPT), *map(str, arguments)]
            return subprocess.run(command, capture_output=True, text=True, timeout=60)
        passed = run(CLEAN, "--dummies", 1)
        self.assertEqual(passed.returncode, 0, passed.stdout + passed.stderr)
        failed = run(CLEAN, "--dummies", 2)
        self.assertEqual(failed.returncode, 1, failed.stdout + failed.stderr)
        missing = run(self.path("absent"), "--dummies", 1)
        self.assertEqual(missing.returncode, 2, missing.stdout + missing.stderr)
        self.assertEqual(run().returncode, 2)


if __name__ == "__main__":
    unittest.main()
