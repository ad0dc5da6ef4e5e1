import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tb" / "csa" / "steps.py"
CASES = ROOT / "tests" / "cases" / "csa" / "steps"
CELL = ROOT / "tests" / "cases" / "csa" / "cells.spice"
BENCHES = {"pulse": "pulse_tt_50p", "lin": "lin_tt_50p", "noise": "noise_tt_50p", "overload": "overload_tt_50p"}


class Steps(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        self.report = self.folder / "report.txt"
        for bench, case in BENCHES.items():
            for scale in ("1", "0.1"):
                run = self.folder / case / f"scale_{scale}"
                run.mkdir(parents=True)
                shutil.copy(CASES / f"{bench}_{scale}.out", run / "run.log")
                if (CASES / f"{bench}_post_{scale}.txt").is_file():
                    shutil.copy(CASES / f"{bench}_post_{scale}.txt", run / "post.txt")
                (run / "cost.txt").write_text("wall_s = 12.50\n")

    def run_steps(self, *cases, cell=CELL):
        folders = [str(self.folder / case) for case in (cases or BENCHES.values())]
        return subprocess.run([sys.executable, str(SCRIPT), "--cell", str(cell), "--report", str(self.report), *folders],
                              capture_output=True, text=True, cwd=ROOT)

    def edit(self, case, scale, name, pattern, line):
        path = self.folder / case / f"scale_{scale}" / name
        text, count = re.subn(pattern, line, path.read_text(), flags=re.MULTILINE)
        self.assertEqual(count, 1, f"{pattern} in {path}")
        path.write_text(text)

    def held(self, stdout, bench, figure):
        row = next(line for line in stdout.splitlines() if line.startswith(f"| {bench} |") and f"| {figure} |" in line)
        return row.rstrip(" |").rsplit("| ", 1)[-1]

    def gain(self, coarse):
        self.edit("pulse_tt_50p", "0.1", "run.log", r"^gain_mv_fc = .*$", "gain_mv_fc = 5")
        self.edit("pulse_tt_50p", "1", "run.log", r"^gain_mv_fc = .*$", f"gain_mv_fc = {coarse}")
        return self.run_steps("pulse_tt_50p")

    def tp(self, coarse):
        self.edit("pulse_tt_50p", "0.1", "run.log", r"^tp_ns = .*$", "tp_ns = 100")
        self.edit("pulse_tt_50p", "1", "run.log", r"^tp_ns = .*$", f"tp_ns = {coarse}")
        return self.run_steps("pulse_tt_50p")

    def test_every_bench_held(self):
        result = self.run_steps()
        self.assertEqual(result.returncode, 0, result.stderr)
        for bench, figure in [("pulse", "fw1pm_ns"), ("lin", "inl_pct"), ("noise", "enc_e"), ("overload", "t_recover_us")]:
            self.assertEqual(self.held(result.stdout, bench, figure), "yes", figure)
        self.assertIn("| pulse | tt | 50p | tp_ns | 99.671 | 99.6699 | +0.0011 ns | 0.05 ns | yes |", result.stdout)
        self.assertIn("| lin | tt | 50p | 0.1 | 10530 | 960 | 22415 | 295.7 | 12.5 |", result.stdout)
        self.assertEqual(self.report.read_text(), result.stdout)

    def test_the_cell_is_named_with_its_device_lines(self):
        result = self.run_steps()
        self.assertIn(f"on {CELL}, with 20 lines that place a kit device", result.stdout)

    def test_relative_difference_just_inside(self):
        for coarse in ("5.000495", "4.999505"):
            result = self.gain(coarse)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(self.held(result.stdout, "pulse", "gain_mv_fc"), "yes")

    def test_relative_difference_just_past(self):
        for coarse in ("5.000505", "4.999495"):
            result = self.gain(coarse)
            self.assertEqual(result.returncode, 1, coarse)
            self.assertEqual(self.held(result.stdout, "pulse", "gain_mv_fc"), "no")
            self.assertIn("outside the tolerance: pulse gain_mv_fc at tt on 50p", result.stderr)

    def test_absolute_difference_just_inside(self):
        for coarse in ("100.049", "99.951"):
            result = self.tp(coarse)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(self.held(result.stdout, "pulse", "tp_ns"), "yes")

    def test_absolute_difference_just_past(self):
        for coarse in ("100.051", "99.949"):
            result = self.tp(coarse)
            self.assertEqual(result.returncode, 1, coarse)
            self.assertEqual(self.held(result.stdout, "pulse", "tp_ns"), "no")
            self.assertIn("outside the tolerance: pulse tp_ns", result.stderr)

    def test_linearity_past_its_tolerance(self):
        self.edit("lin_tt_50p", "1", "post.txt", r"^inl_pct = .*$", "inl_pct = 0.206448")
        result = self.run_steps("lin_tt_50p")
        self.assertEqual(result.returncode, 1)
        self.assertIn("outside the tolerance: lin inl_pct", result.stderr)

    def test_recovery_past_its_tolerance(self):
        self.edit("overload_tt_50p", "1", "run.log", r"^t_recover_us .*$", "t_recover_us = 5.2378")
        result = self.run_steps("overload_tt_50p")
        self.assertEqual(result.returncode, 1)
        self.assertIn("outside the tolerance: overload t_recover_us", result.stderr)

    def test_missing_figure_fails(self):
        self.edit("pulse_tt_50p", "0.1", "run.log", r"^fw1pm_ns .*\n", "")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("no fw1pm_ns", result.stderr)
        self.assertFalse(self.report.exists())

    def test_figure_without_a_number_fails(self):
        self.edit("noise_tt_50p", "1", "run.log", r"^enc_e = .*$", "enc_e = nan")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("'enc_e = nan' has no number", result.stderr)

    def test_garbled_figure_fails(self):
        self.edit("pulse_tt_50p", "1", "run.log", r"^tp_ns = .*$", "tp_ns = 99.6x")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("has no number", result.stderr)

    def test_figure_printed_twice_fails(self):
        path = self.folder / "overload_tt_50p" / "scale_1" / "run.log"
        path.write_text(path.read_text() + "full_scale_v = 1.8\n")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("full_scale_v is printed with 2 values", result.stderr)

    def test_missing_post_figures_fail(self):
        (self.folder / "lin_tt_50p" / "scale_0.1" / "post.txt").unlink()
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("post.txt: no such file", result.stderr)

    def test_missing_cost_fails(self):
        self.edit("noise_tt_50p", "0.1", "run.log", r"^Accepted timepoints = .*\n", "")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("no Accepted timepoints", result.stderr)

    def test_missing_wall_time_fails(self):
        (self.folder / "pulse_tt_50p" / "scale_1" / "cost.txt").write_text("")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("no wall_s", result.stderr)

    def test_missing_tighter_run_fails(self):
        shutil.rmtree(self.folder / "overload_tt_50p" / "scale_0.1")
        result = self.run_steps()
        self.assertEqual(result.returncode, 1)
        self.assertIn("scale_0.1/run.log: no such file", result.stderr)

    def test_missing_cell_fails(self):
        result = self.run_steps(cell=self.folder / "csa.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("csa.spice: no such file", result.stderr)

    def test_unknown_bench_is_a_bad_argument(self):
        (self.folder / "supply_tt_50p").mkdir()
        result = self.run_steps("supply_tt_50p")
        self.assertEqual(result.returncode, 2)
        self.assertIn("supply_tt_50p", result.stderr)
        self.assertFalse(self.report.exists())


if __name__ == "__main__":
    unittest.main()
