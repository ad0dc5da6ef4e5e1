import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tb" / "csa" / "loop.py"
CASES = ROOT / "tests" / "cases" / "loop"

spec = importlib.util.spec_from_file_location("loop", SCRIPT)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def run(folder, netlist, header=CASES / "header.spice", arguments=(), **settings):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    for name, value in settings.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(number) for name, number in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def two_pole_margin(cdet):
    # The loop of two_pole.spice is T(s) = T0 / ((1 + s/p1) (1 + s/p2)) with
    # T0 = gm R1 g2 R2 Cf / (Cf + Cdet + Ctest), p1 = 1/(R1 C1), p2 = 1/(R2 C2).
    # |T(fc)| = 1 makes x = fc^2 the positive root of
    # x^2 / (f1^2 f2^2) + x (1/f1^2 + 1/f2^2) + 1 - T0^2 = 0,
    # and PM = 180 - atan(fc/f1) - atan(fc/f2).
    # At 50 pF: T0 = 10 mS 100 kOhm 1 mS 10 kOhm 1 pF / 52 pF = 192.3, f1 = 1/(2 pi 100 kOhm 16 pF)
    # = 99.47 kHz, f2 = 1/(2 pi 10 kOhm 0.5 pF) = 31.83 MHz, fc = 16.90 MHz and
    # PM = 180 - 89.66 - 27.96 = 62.38 degrees.
    # At 20 pF: T0 = 454.5, fc = 31.92 MHz, PM = 180 - 89.82 - 45.08 = 45.09 degrees.
    gm, r1, c1, g2, r2, c2, cf, ctest = 10e-3, 100e3, 16e-12, 1e-3, 10e3, 0.5e-12, 1e-12, 1e-12
    t0 = gm * r1 * g2 * r2 * cf / (cf + cdet + ctest)
    f1 = 1 / (2 * math.pi * r1 * c1)
    f2 = 1 / (2 * math.pi * r2 * c2)
    a = 1 / (f1 ** 2 * f2 ** 2)
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))
    band = t0 / math.sqrt((1 + (1.6e6 / f1) ** 2) * (1 + (1.6e6 / f2) ** 2))
    return margin, fc, band


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()


class TwoPole(Folder):
    def check(self, cdet, **settings):
        result = run(self.folder, CASES / "two_pole.spice", **settings)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        margin, crossover, band = two_pole_margin(cdet)
        self.assertAlmostEqual(values["pm_deg"], margin, delta=2)
        self.assertAlmostEqual(values["loop_crossover_mhz"], crossover / 1e6, delta=0.01 * crossover / 1e6)
        self.assertAlmostEqual(values["loop_gain_1p6mhz"], band, delta=0.01 * band)
        return margin

    def test_closed_form(self):
        self.assertAlmostEqual(two_pole_margin(50e-12)[0], 62.38, delta=0.01)
        self.assertAlmostEqual(two_pole_margin(20e-12)[0], 45.09, delta=0.01)

    def test_margin_at_50pf(self):
        self.check(50e-12, SIGNOFF_CDET="50p")

    def test_margin_at_20pf(self):
        self.check(20e-12, SIGNOFF_CDET="20p")

    def test_cdet_unset_is_50pf(self):
        self.check(50e-12, SIGNOFF_CDET=None)

    def test_only_the_amplifier_moves(self):
        result = run(self.folder, CASES / "two_pole.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        text = (self.folder / "loop_cells.spice").read_text()
        self.assertIn("\ngamp csa_drive vss in vss 10m\n", text)
        self.assertIn("\nr1 csa_out vss 100k\n", text)
        self.assertIn("\ngstage vss y csa_out vss 1m\n", text)
        self.assertTrue(text.endswith("vloop_probe csa_out csa_drive dc 0 ac 0\n"
                                      "iloop_probe 0 csa_drive dc 0 ac 0\n.ends csa\n"))

    def test_no_crossing_fails(self):
        result = run(self.folder, CASES / "no_crossing.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("does not cross unity", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)

    def test_two_crossings_fail(self):
        result = run(self.folder, CASES / "band_pass.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("crosses unity 2 times", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)

    def test_ngspice_error_fails(self):
        result = run(self.folder, CASES / "two_pole.spice", header=CASES / "broken_header.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)


class Stages(Folder):
    """The two-pole loop in the channel's four stages, on the schematic and flat as extracted."""

    def check(self, netlist, arguments=("--nodeset", str(CASES / "nodeset.spice"))):
        result = run(self.folder, CASES / netlist, arguments=arguments)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        margin, crossover, band = two_pole_margin(50e-12)
        self.assertAlmostEqual(values["pm_deg"], margin, delta=2)
        self.assertAlmostEqual(values["loop_crossover_mhz"], crossover / 1e6, delta=0.01 * crossover / 1e6)
        self.assertAlmostEqual(values["loop_gain_1p6mhz"], band, delta=0.01 * band)
        start = self.folder / "loop_nodeset.spice"
        return start.read_text().splitlines() if start.exists() else [], (self.folder / "loop.sp").read_text()

    def test_hierarchical_names_kept(self):
        nodesets, bench = self.check("stages.spice")
        self.assertIn(".nodeset v(xdut.xpre.n1)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(xdut.xpre.xfeedback_r.a_1)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(xdut.csa_out)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(in)=0.000000e+00", nodesets)
        self.assertIn("alter v.xdut.xpre.vloop_probe acmag=1", bench)
        self.assertIn("alter i.xdut.xpre.iloop_probe acmag=1", bench)
        self.assertIn("let drive = v(xdut.xpre.csa_drive)", bench)
        self.assertIn("let load = v(xdut.csa_out)", bench)

    def test_flat_names_mapped(self):
        nodesets, bench = self.check("stages_flat.spice")
        self.assertIn(".nodeset v(xdut.xpre_n1)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(xdut.xpre_xfeedback_r_a_1)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(xdut.xshaper_y)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(xdut.csa_out)=0.000000e+00", nodesets)
        self.assertIn(".nodeset v(in)=0.000000e+00", nodesets)
        self.assertIn("alter v.xdut.vloop_probe acmag=1", bench)
        self.assertIn("let drive = v(xdut.csa_drive)", bench)

    def test_without_nodesets(self):
        self.check("stages.spice", arguments=())
        self.assertFalse((self.folder / "loop_nodeset.spice").exists())

    def missing(self, netlist, name):
        result = run(self.folder, CASES / netlist, arguments=("--nodeset", str(CASES / "nodeset_missing.spice")))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.splitlines()), 1)
        self.assertIn("nodeset_missing.spice: 1 of 14 nodesets find no node", result.stderr)
        self.assertIn(f"v({name})", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)
        self.assertFalse((self.folder / "loop.log").exists())

    def test_missing_node_fails_on_the_schematic(self):
        self.missing("stages.spice", "xdut.xpre.n9")

    def test_missing_node_fails_on_the_flat_netlist(self):
        self.missing("stages_flat.spice", "xdut.xpre_n9")

    def test_garbled_nodeset_fails(self):
        garbled = self.folder / "garbled.spice"
        garbled.write_text(".nodeset v(xdut.xpre.n1)=0 v(xdut.xpre.n2)\n")
        result = run(self.folder, CASES / "stages.spice", arguments=("--nodeset", str(garbled)))
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not a list of v(NODE)=VALUE", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)

    def test_empty_nodeset_file_fails(self):
        empty = self.folder / "empty.spice"
        empty.write_text("* no nodesets\n")
        result = run(self.folder, CASES / "stages.spice", arguments=("--nodeset", str(empty)))
        self.assertEqual(result.returncode, 1)
        self.assertIn("no .nodeset", result.stderr)


class Names(unittest.TestCase):
    def test_flat_mapping(self):
        self.assertEqual(loop.mapped("xdut.xpre.n1", True), "xdut.xpre_n1")
        self.assertEqual(loop.mapped("xdut.xpre.xfeedback_r.a_1", True), "xdut.xpre_xfeedback_r_a_1")
        self.assertEqual(loop.mapped("xdut.csa_out", True), "xdut.csa_out")
        self.assertEqual(loop.mapped("in", True), "in")

    def test_hierarchical_names_kept(self):
        self.assertEqual(loop.mapped("xdut.xpre.xfeedback_r.a_1", False), "xdut.xpre.xfeedback_r.a_1")

    def test_netlist_kind(self):
        self.assertTrue(loop.flat((CASES / "stages_flat.spice").read_text()))
        self.assertTrue(loop.flat((CASES / "two_pole.spice").read_text()))
        self.assertFalse(loop.flat((CASES / "stages.spice").read_text()))


class Split(unittest.TestCase):
    def split(self, name):
        path = CASES / name
        return loop.split(path.read_text(), path)

    def refused(self, name):
        with self.assertRaises(loop.LoopError) as caught:
            self.split(name)
        message = str(caught.exception)
        self.assertIn(name, message)
        self.assertIn("csa_out", message)
        self.assertNotIn("\n", message)
        return message

    def test_row_moves_and_loads_stay(self):
        source = (CASES / "split_rows.spice").read_text()
        text, moved, kept, inside = self.split("split_rows.spice")
        self.assertEqual(moved, ["xcascode"])
        self.assertEqual(kept, ["cf", "xfollower"])
        self.assertEqual(inside, [])
        expected = source.replace("xcascode CSA_OUT gci\n* drains of the cascode row\n+ n1 VDD cascode_row\n",
                                  "* drains of the cascode row\nxcascode csa_drive gci n1 VDD cascode_row\n")
        expected = expected.replace(".ends csa\n", "* Tian's probe of the loop, 0 V and 0 A at DC\n"
                                    "vloop_probe csa_out csa_drive dc 0 ac 0\n"
                                    "iloop_probe 0 csa_drive dc 0 ac 0\n.ends csa\n")
        self.assertEqual(text, expected)

    def test_mixed_connections(self):
        text, moved, kept, inside = self.split("split_mixed.spice")
        self.assertEqual(inside, [])
        self.assertEqual(moved, ["xload_cascode", "Mextra", "gmodel", "xswapped"])
        self.assertEqual(kept, ["xdiode", "xmixed", "xrf", "xcf", "gsense"])
        lines = text.splitlines()
        self.assertIn("xload_cascode csa_drive gcl n2 load_row", lines)
        self.assertIn("Mextra csa_drive gx vss vss nch w=10u l=1u", lines)
        self.assertIn("gmodel vss csa_drive in vss 1m", lines)
        self.assertIn("xswapped n4 gcl csa_drive vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5", lines)
        self.assertIn("xmixed csa_out n3 mixed_row", lines)
        self.assertIn("mfinger_1 d g s 0 nch w=10u l=1u", lines)

    def test_no_net_refused(self):
        self.assertIn("has no net csa_out", self.refused("no_net.spice"))

    def test_no_cell_refused(self):
        self.assertIn("no .subckt csa", self.refused("no_cell.spice"))

    def test_all_drains_refused(self):
        self.assertIn("every connection", self.refused("all_drains.spice"))

    def test_no_drains_refused(self):
        self.assertIn("no connection", self.refused("no_drains.spice"))

    def test_drive_net_taken_refused(self):
        self.assertIn("already has a net csa_drive", self.refused("drive_taken.spice"))

    def test_split_inside_the_first_stage(self):
        text, moved, kept, inside = self.split("stages.spice")
        self.assertEqual(inside, ["xpre"])
        self.assertEqual(moved, ["xcascode", "xload_cascode"])
        self.assertEqual(kept, ["rout", "cout"])
        lines = text.splitlines()
        self.assertIn("xcascode csa_drive n1 gci VSS test_cascode", lines)
        self.assertIn("xload_cascode csa_drive n2 gcl VSS test_load_cascode", lines)
        self.assertIn("xpre IN csa_out sf_out x gl gci gcl VDD VSS csa_pre", lines)
        self.assertIn("xshaper csa_out sf_out x sout IBIAS nbias_csa VDD VSS csa_shaper", lines)
        probe = lines.index("vloop_probe csa_out csa_drive dc 0 ac 0")
        self.assertEqual(lines[probe + 1:probe + 3], ["iloop_probe 0 csa_drive dc 0 ac 0", ".ends csa_pre"])

    def test_split_in_the_flat_cell(self):
        text, moved, kept, inside = self.split("stages_flat.spice")
        self.assertEqual(inside, [])
        self.assertEqual(moved, ["g1", "g2"])
        self.assertEqual(kept, ["r4", "c5", "g11"])
        self.assertTrue(text.endswith("vloop_probe csa_out csa_drive dc 0 ac 0\n"
                                      "iloop_probe 0 csa_drive dc 0 ac 0\n.ends csa\n"))

    def test_drains_in_two_instances_refused(self):
        self.assertIn("sit in xfirst and xsecond", self.refused("split_two_stages.spice"))

    def test_subcircuit_placed_twice_refused(self):
        self.assertIn(".subckt half_row is placed more than once", self.refused("split_placed_twice.spice"))

    def test_two_ports_on_the_net_refused(self):
        self.assertIn("xdiode in .subckt csa has 2 ports on csa_out", self.refused("split_two_ports.spice"))


class Refusal(Folder):
    def test_no_net_fails_in_the_script(self):
        result = run(self.folder, CASES / "no_net.spice")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.splitlines()), 1)
        self.assertIn("no_net.spice: .subckt csa has no net csa_out", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_no_cell_fails_in_the_script(self):
        result = run(self.folder, CASES / "no_cell.spice")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.splitlines()), 1)
        self.assertIn("no_cell.spice: no .subckt csa", result.stderr)

    def test_missing_netlist_setting_fails(self):
        result = run(self.folder, CASES / "two_pole.spice", SIGNOFF_NETLIST=None)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_NETLIST is not set", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_header_setting_fails(self):
        result = run(self.folder, CASES / "two_pole.spice", SIGNOFF_HEADER=None)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_HEADER is not set", result.stderr)

    def test_missing_netlist_file_fails(self):
        result = run(self.folder, CASES / "absent.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_NETLIST", result.stderr)
        self.assertIn("no such file", result.stderr)

    def test_missing_header_file_fails(self):
        result = run(self.folder, CASES / "two_pole.spice", header=CASES / "absent.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_HEADER", result.stderr)

    def test_missing_nodeset_file_fails(self):
        result = run(self.folder, CASES / "two_pole.spice", arguments=("--nodeset", str(CASES / "absent.spice")))
        self.assertEqual(result.returncode, 1)
        self.assertIn("--nodeset", result.stderr)
        self.assertIn("no such file", result.stderr)

    def test_garbled_cdet_fails(self):
        result = run(self.folder, CASES / "two_pole.spice", SIGNOFF_CDET="50 pF")
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_CDET", result.stderr)


class Figures(unittest.TestCase):
    def points(self, gains):
        return [(10 ** (4 + k), complex(gain, 0)) for k, gain in enumerate(gains)]

    def test_garbled_data_fails(self):
        with self.assertRaises(loop.LoopError) as caught:
            loop.read_loop(CASES / "loop_garbled.txt")
        self.assertIn("line 3", str(caught.exception))

    def test_missing_data_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.read_loop(CASES / "absent.txt")

    def test_rising_crossing_fails(self):
        with self.assertRaises(loop.LoopError) as caught:
            loop.figures(self.points([0.5, 0.8, 2, 5]))
        self.assertIn("rises through unity", str(caught.exception))

    def test_crossing_just_inside_the_sweep(self):
        values = loop.figures(self.points([1000, 100, 10, 1.01, 0.99]))
        self.assertGreater(values["loop_crossover_mhz"], 10)
        self.assertLess(values["loop_crossover_mhz"], 100)

    def test_crossing_just_past_the_sweep_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.figures(self.points([1000, 100, 10, 1.01]))

    def test_large_figure_has_no_exponent(self):
        self.assertEqual(loop.printed(12345.6), "12346")
        self.assertEqual(loop.printed(0.012345), "0.01235")


if __name__ == "__main__":
    unittest.main()
