import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tb" / "csa" / "post.py"
BINARY = ROOT / "target" / "release" / "wacstriptile"
CASES = ROOT / "tests" / "cases" / "csa"
Q_E = 1.602176634e-19
# 5 mV/fC in volts per electron
VOLTS_PER_ELECTRON = 5e12 * Q_E


def run(bench, folder, **environment):
    told = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    told.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"}, **environment)
    return subprocess.run([sys.executable, str(SCRIPT), bench], capture_output=True, text=True, env=told, cwd=ROOT)


def figures(stdout):
    return {name: float(number) for name, number in (line.split(" = ") for line in stdout.splitlines())}


def raw_file(path, plots):
    """An ascii ngspice raw file of time and v(out), one plot for each list of (time, volts)."""
    text = []
    for points in plots:
        text += ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
                 f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage", "Values:"]
        for index, (time, volts) in enumerate(points):
            text += [f" {index}\t{time:.15e}", f"\t{volts:.15e}", ""]
    Path(path).write_text("\n".join(text) + "\n")


def triangle(height, falls=True):
    """A 0.6 V baseline and a pulse injected at 100.5 ns that peaks on the sample at 200 ns, 1 ns
    apart up to 1.2 us. Symmetric about its peak, so the parabola through the top three samples
    peaks there too: tp is 99.5 ns. Without falls, the tail stays at half the height."""
    points = []
    for step in range(1201):
        if step <= 100:
            shape = 0.0
        elif step <= 200:
            shape = (step - 100) / 100
        else:
            shape = max(0.0 if falls else 0.5, 1 - (step - 200) / 100)
        points.append((step * 1e-9, 0.6 + height * shape))
    return points


def plots(heights):
    """The linearity bench's plots, a triangle of each height injected at 100.5 ns."""
    return [triangle(height) for height in heights]


def record(heights):
    """The linearity bench's former single record: a triangle of each height, injected 25 us
    apart from 100.5 ns on."""
    points = []
    for slot, height in enumerate(heights):
        points += [(slot * 25e-6 + time, volts) for time, volts in triangle(height)]
    return [points]


def input_row(active, width=10):
    fet = f"sky130_fd_pr__pfet_g5v0d10v5 w={width:g} l=0.5"
    fingers = [f"xm{k} D0 G S B {fet}" for k in range(1, active + 1)]
    return "\n".join([".subckt csa_input D0 S G B", f"xm0 D0 S S B {fet}", *fingers, f"xm{active + 1} D0 S S B {fet}", ".ends", ""])


class Folder(unittest.TestCase):
    """A run folder as signoff leaves it: the deck as run.sp, with its nodesets, and the cell as cells.spice."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        self.case("run.sp", "run.sp")
        self.cell(200)

    def cell(self, active, width=10):
        (self.folder / "cells.spice").write_text((CASES / "cells.spice").read_text() + input_row(active, width))

    def case(self, name, as_name):
        shutil.copy(CASES / name, self.folder / as_name)


class Pulse(Folder):
    def test_rust_errors_against_a_hand_check(self):
        # Rust reads 0.72 V over 144 fC, 5 mV/fC, and 99.5 ns; ngspice's log says 4.9 mV/fC and 99 ns.
        self.case("pulse_run.out", "run.log")
        raw_file(self.folder / "pulse.raw", [triangle(0.72)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["gain_rust_mv_fc"], 5.0, places=6)
        self.assertAlmostEqual(values["tp_rust_ns"], 99.5, places=4)
        self.assertAlmostEqual(values["gain_rust_err_pct"], 100 * 0.1 / 4.9, places=4)
        self.assertAlmostEqual(values["tp_rust_err_pct"], 100 * 0.5 / 99, places=4)

    def test_rust_errors_with_ngspice_above(self):
        self.case("pulse_run_above.out", "run.log")
        raw_file(self.folder / "pulse.raw", [triangle(0.72)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["gain_rust_err_pct"], 100 * 0.1 / 5.1, places=4)
        self.assertAlmostEqual(values["tp_rust_err_pct"], 100 * 0.5 / 100, places=4)

    def test_pulse_that_never_falls_back_keeps_its_errors(self):
        self.case("pulse_run.out", "run.log")
        raw_file(self.folder / "pulse.raw", [triangle(0.72, falls=False)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["gain_rust_err_pct"], 100 * 0.1 / 4.9, places=4)
        self.assertAlmostEqual(values["tp_rust_err_pct"], 100 * 0.5 / 99, places=4)

    def test_missing_raw_fails(self):
        self.case("pulse_run.out", "run.log")
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("pulse.raw", result.stderr)

    def test_garbled_raw_fails(self):
        self.case("pulse_run.out", "run.log")
        (self.folder / "pulse.raw").write_text("Title: test\nPlotname: Transient Analysis\nFlags: sideways\n")
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("measure pulse", result.stderr)

    def test_missing_log_fails(self):
        raw_file(self.folder / "pulse.raw", [triangle(0.72)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("run.log: no such file", result.stderr)

    def test_log_without_tp_fails(self):
        self.case("pulse_run_no_tp.out", "run.log")
        raw_file(self.folder / "pulse.raw", [triangle(0.72)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no tp_ns", result.stderr)

    def test_garbled_log_fails(self):
        self.case("pulse_run_garbled.out", "run.log")
        raw_file(self.folder / "pulse.raw", [triangle(0.72)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no number", result.stderr)

    def test_zero_tp_in_log_fails(self):
        self.case("pulse_run_zero_tp.out", "run.log")
        raw_file(self.folder / "pulse.raw", [triangle(0.72)])
        result = run("pulse", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("tp_ns is 0", result.stderr)

    def test_missing_folder_variable_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "pulse"], capture_output=True, text=True,
                                env={name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}, cwd=ROOT)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_DIR", result.stderr)


class Lin(Folder):
    CHARGES = range(0, 361, 36)

    def bent(self, bent_charge):
        """Figures of 5 mV/fC with the height at one charge 18 mV high."""
        heights = [5e-3 * charge + (0.018 if charge == bent_charge else 0) for charge in self.CHARGES]
        raw_file(self.folder / "lin.raw", plots(heights))
        result = run("lin", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_one_bent_height_against_a_hand_check(self):
        # The least-squares line misses the 180 fC height by 10/11 of 18 mV and the others by 1/11,
        # so inl is 100 (10/11) 18 mV / 1.8 V.
        values = self.bent(180)
        self.assertAlmostEqual(values["inl_pct"], 100 * (10 / 11) * 0.018 / 1.8, places=4)
        self.assertAlmostEqual(values["gain_mv_fc"], 5.0, places=4)

    def test_a_bent_height_off_the_middle(self):
        # 18 mV at 72 fC tilts the line by 18 mV (72 - 180) fC / 142560 fC^2, where 142560 fC^2 is
        # the charges' sum of squares about 180 fC, and the line misses that height by
        # 18 mV (1 - 1/11 - 108^2/142560) = 14.89 mV, against 4.09 mV at 0 fC.
        values = self.bent(72)
        self.assertAlmostEqual(values["inl_pct"], 100 * 0.018 * (1 - 1 / 11 - 108**2 / 142560) / 1.8, places=4)
        self.assertAlmostEqual(values["gain_mv_fc"], 5.0 + 18 * (72 - 180) / 142560, places=4)

    def test_ten_plots_fail(self):
        raw_file(self.folder / "lin.raw", plots([5e-3 * charge for charge in self.CHARGES][:10]))
        result = run("lin", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("holds 10 plots", result.stderr)

    def test_the_former_single_record_fails(self):
        raw_file(self.folder / "lin.raw", record([5e-3 * charge for charge in self.CHARGES]))
        result = run("lin", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("holds 1 plot", result.stderr)

    def test_missing_raw_fails(self):
        result = run("lin", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("lin.raw", result.stderr)

    def test_garbled_raw_fails(self):
        (self.folder / "lin.raw").write_bytes(b"\x00\x01junk")
        result = run("lin", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


class Noise(Folder):
    def setUp(self):
        super().setUp()
        self.case("noise_run.out", "run.log")
        self.case("noise_parts.txt", "noise_parts.txt")

    def estimate(self, cdet):
        done = subprocess.run([str(BINARY), "size", "csa", "--cdet", cdet, "--tp", "100n", "--ibias", "2m", "--fingers", "200",
                               "--corner", "tt", "--json"], capture_output=True, text=True, cwd=ROOT, check=True)
        return json.loads(done.stdout)["enc_total_e"]

    def test_groups_and_ratio(self):
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        expected = {
            "input": math.hypot(3e-4, 2e-4),
            "cascode": 1e-5,
            "load": math.sqrt(1.2e-4**2 + 2e-5**2 + 2e-6**2 + 3e-6**2),
            "rf": math.hypot(4e-5, 1e-6),
            "rpz": math.hypot(3e-5, 2e-6),
            "rin": 1e-4,
            "rs": math.hypot(5e-5, 1e-6),
            "follower": 6e-5,
            "a1": 1.5e-4,
            "output_stage": math.hypot(2.5e-4, 1e-5),
            "bias": math.sqrt(5e-5**2 + 8e-5**2 + 3e-6**2 + 1e-6**2 + 4e-6**2),
        }
        for name, volts in expected.items():
            self.assertAlmostEqual(values[f"enc_{name}_e"], volts / VOLTS_PER_ELECTRON, delta=0.01, msg=name)
        self.assertAlmostEqual(values["input_id_ma"], 2.0, places=6)
        enc = 633.467
        self.assertAlmostEqual(values["enc_ratio"], self.estimate("50p") / enc, places=4)
        self.assertAlmostEqual(values["enc_rust_e"], self.estimate("50p"), places=1)

    def test_wide_fingers_count_as_the_sizing_width(self):
        # 80 fingers of 25 um at 25 uA each are the sizing's 200 fingers of 10 um at 2 mA
        self.cell(80, 25)
        log = (CASES / "noise_run.out").read_text().replace("input_finger_ua = 10", "input_finger_ua = 25")
        (self.folder / "run.log").write_text(log.replace("input_fingers = 200", "input_fingers = 80"))
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["input_id_ma"], 2.0, places=6)
        self.assertAlmostEqual(values["enc_rust_e"], self.estimate("50p"), places=1)

    def test_width_off_the_sizing_fingers_fails(self):
        # 80 fingers of 25.05 um make 2004 um, no whole number of 10 um fingers
        self.cell(80, 25.05)
        log = (CASES / "noise_run.out").read_text().replace("input_fingers = 200", "input_fingers = 80")
        (self.folder / "run.log").write_text(log)
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no whole number", result.stderr)

    def test_ratio_at_the_strip_of_the_run(self):
        result = run("noise", self.folder, SIGNOFF_CDET="20p")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["enc_rust_e"], self.estimate("20p"), places=1)
        self.assertNotAlmostEqual(self.estimate("20p"), self.estimate("50p"), places=0)

    def test_groups_just_inside_agreement(self):
        self.case("noise_parts_sum_inside.txt", "noise_parts.txt")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_groups_just_past_agreement(self):
        self.case("noise_parts_sum_past.txt", "noise_parts.txt")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("add up to", result.stderr)

    def test_part_in_no_group_fails(self):
        self.case("noise_parts_stray.txt", "noise_parts.txt")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("xstray", result.stderr)

    def test_part_without_a_number_fails(self):
        self.case("noise_parts_nan.txt", "noise_parts.txt")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("xsink_n", result.stderr)

    def test_negative_part_fails(self):
        self.case("noise_parts_negative.txt", "noise_parts.txt")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("xsink_n.xm1.msky130_fd_pr__nfet_g5v0d10v5.rd is -1e-09", result.stderr)

    def test_one_finger_fewer_in_the_cell_fails(self):
        self.cell(199)
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("the cell has 199", result.stderr)

    def test_cell_without_the_first_stage_fails(self):
        top = "".join(line for line in (CASES / "run.sp").read_text().splitlines(keepends=True)
                      if not line.startswith((".nodeset v(xdut", "+")))
        (self.folder / "run.sp").write_text(top)
        (self.folder / "cells.spice").write_text(".subckt csa IN OUT IBIAS VDD VSS\nxinput n1 VDD IN VDD csa_input\n.ends\n"
                                                 + input_row(200))
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("csa places no input row xpre.xinput", result.stderr)

    def test_missing_parts_fail(self):
        (self.folder / "noise_parts.txt").unlink()
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("noise_parts.txt: no such file", result.stderr)

    def test_garbled_parts_fail(self):
        self.case("noise_parts_garbled.txt", "noise_parts.txt")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")

    def test_missing_log_fails(self):
        (self.folder / "run.log").unlink()
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("run.log: no such file", result.stderr)

    def test_log_without_gain_fails(self):
        self.case("noise_run_no_gain.out", "run.log")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no gain_mv_fc", result.stderr)

    def test_zero_gain_fails(self):
        self.case("noise_run_zero_gain.out", "run.log")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("not positive", result.stderr)

    def test_garbled_log_fails(self):
        self.case("noise_run_garbled.out", "run.log")
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no number", result.stderr)

    def test_missing_netlist_fails(self):
        (self.folder / "cells.spice").unlink()
        result = run("noise", self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("cells.spice: no such file", result.stderr)

    def test_netlist_from_signoff_is_read(self):
        moved = self.folder / "elsewhere.spice"
        (self.folder / "cells.spice").rename(moved)
        result = run("noise", self.folder, SIGNOFF_NETLIST=str(moved))
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_unknown_corner_fails(self):
        result = run("noise", self.folder, SIGNOFF_CORNER="nokit")
        self.assertEqual(result.returncode, 1)
        self.assertIn("--corner", result.stderr)


class Nodesets(Folder):
    def nodeset(self, line, deck="run.sp"):
        text = (CASES / deck).read_text().replace(".param cdet=50p\n", f".param cdet=50p\n{line}\n")
        (self.folder / "run.sp").write_text(text)

    def extracted(self):
        self.case("run_flat.sp", "run.sp")
        self.case("cells_flat.spice", "cells.spice")

    def refused(self, bench, *words):
        result = run(bench, self.folder)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.splitlines()), 1)
        for word in words:
            self.assertIn(word, result.stderr)

    def test_schematic_names_on_the_schematic(self):
        result = run("supply", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_flat_names_on_the_extracted_netlist(self):
        self.extracted()
        result = run("overload", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_schematic_names_on_the_extracted_netlist_fail(self):
        self.case("cells_flat.spice", "cells.spice")
        self.refused("supply", "8 of 15 nodesets find no node", "v(xdut.xpre.n1) (xdut places no xpre)")

    def test_missing_node_fails_on_the_schematic(self):
        self.nodeset(".nodeset v(xdut.xpre.n9)=1")
        self.refused("supply", "run.sp: 1 of 16 nodesets find no node", "cells.spice", "v(xdut.xpre.n9) (csa_pre has no net n9)")

    def test_missing_node_fails_on_the_extracted_netlist(self):
        self.extracted()
        self.nodeset(".nodeset v(xdut.xpre_n9)=1", deck="run_flat.sp")
        self.refused("overload", "1 of 16 nodesets find no node", "v(xdut.xpre_n9) (csa has no net xpre_n9)")

    def test_missing_top_level_node_fails(self):
        self.nodeset(".nodeset v(test2)=0")
        self.refused("supply", "v(test2) (the top level has no net test2)")

    def test_port_fails(self):
        self.nodeset(".nodeset v(xdut.xpre.csa_out)=2.2")
        self.refused("supply", "v(xdut.xpre.csa_out) (csa_out is a port of csa_pre")

    def test_node_inside_a_kit_device_fails(self):
        self.nodeset(".nodeset v(xdut.xpre.xfeedback_r.xr1.x0.t1)=2.2")
        self.refused("supply", "v(xdut.xpre.xfeedback_r.xr1.x0.t1) (xdut.xpre.xfeedback_r.xr1 is a kit device)")

    def test_every_bench_checks(self):
        self.nodeset(".nodeset v(xdut.xpre.n9)=1")
        for bench in ("pulse", "lin", "noise", "supply", "overload"):
            with self.subTest(bench=bench):
                self.refused(bench, "v(xdut.xpre.n9)")

    def test_missing_netlist_fails(self):
        (self.folder / "cells.spice").unlink()
        self.refused("supply", "cells.spice: no such file")

    def test_missing_deck_fails(self):
        (self.folder / "run.sp").unlink()
        self.refused("overload", "run.sp: no such file")

    def test_deck_without_nodesets_fails(self):
        text = (CASES / "run.sp").read_text()
        (self.folder / "run.sp").write_text("\n".join(line for line in text.splitlines() if not line.startswith((".nodeset", "+"))))
        self.refused("supply", "no .nodeset")

    def test_garbled_nodeset_fails(self):
        self.nodeset(".nodeset v(xdut.xpre.n1)=2.9 xdut.x=0.9")
        self.refused("supply", "is not a list of v(NODE)=VALUE")


class Claims(unittest.TestCase):
    def test_part_in_two_groups_fails(self):
        spec = importlib.util.spec_from_file_location("post", SCRIPT)
        post = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(post)
        groups = [("a1", r"^\.m\.xdut\.xshaper\.xshaper_amp\."), ("amplifiers", r"^\.m\.xdut\.xshaper\.xshaper_")]
        with self.assertRaisesRegex(post.PostError, "a1 and amplifiers"):
            post.claimed({".m.xdut.xshaper.xshaper_amp.xin_n0.msky130_fd_pr__pfet_g5v0d10v5.id": 1e-4}, groups)


if __name__ == "__main__":
    unittest.main()
