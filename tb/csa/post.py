import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tb" / "study"))
sys.path.insert(0, str(ROOT / "tb" / "csa"))
from nodes import NodeError, check_files  # noqa: E402
from study import Q_E, StudyError, grouped, read_values  # noqa: E402

BINARY = ROOT / "target" / "release" / "wacstriptile"
# the sizing counts the input's width in fingers of 10 um, whatever the row's own fingers
SIZING_FINGER_UM = 10.0
# the test step's midpoint in every bench
T0 = "100.5n"
PULSE_CHARGE_FC = 144

# The noise parts of each group, from the instance paths of the csa cell and the resistor names of
# its noise view. The kit heads of a resistor array's units join the group of their side, found in
# the netlist, and those of its dummies join side A's.
GROUPS = [
    ("input", [r"^\.m\.xdut\.xpre\.xinput\."]),
    ("cascode", [r"^\.m\.xdut\.xpre\.xcascode\."]),
    ("load", [r"^\.m\.xdut\.xpre\.xload(_cascode)?\.", r"^\.m\.xdut\.xbias\.xload_diode\.",
              r"^_rnoise_r(filter|load_cascode)_"]),
    ("rf", [r"^_rnoise_rf_"]),
    ("rpz", [r"^_rnoise_rpz_"]),
    ("rin", [r"^_rnoise_rin_"]),
    ("rs", [r"^_rnoise_rs_"]),
    ("follower", [r"^\.m\.xdut\.xshaper\.xfollower\."]),
    ("a1", [r"^(\.m|_r)\.xdut\.xshaper\.xshaper_amp\."]),
    ("output_stage", [r"^(\.m|_r)\.xdut\.xbuffer\."]),
    ("bias", [r"^\.m\.xdut\.xbias\.(?!xload_diode\.)", r"^\.m\.xdut\.xshaper\.xfollower_sink\.",
              r"^_rnoise_r(bias_n|quiet_p|quiet_gate|gate|ref_top|ref_bottom)_"]),
]
# the groups of the A and B sides of each resistor array, by its path below csa
SIDES = {
    "xpre.xfeedback_r": ("rf", "rpz"),
    "xshaper.xshaper_r": ("rin", "rs"),
    "xbias.xfilter_r": ("load", "bias"),
    "xbias.xlevel_r": ("bias", "load"),
    "xbias.xquiet_r": ("bias", "bias"),
    "xshaper.xreference_r": ("bias", "bias"),
}
INPUT_ROW = "xpre.xinput"
# a MOSFET's parts and a resistor's thermal and 1/f parts; their totals repeat them
PART = re.compile(r"^\.m\..+\.msky130_fd_pr__\w+\.\w+$|_(thermal|1overf)$")


class PostError(Exception):
    pass


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise PostError("SIGNOFF_DIR is not set; signoff sets it to the run's folder")
    return Path(place)


def netlist():
    return Path(os.environ.get("SIGNOFF_NETLIST", folder() / "cells.spice"))


def logged(log, names):
    """The deck's figures of these names, each a finite number."""
    if not log.is_file():
        raise PostError(f"{log}: no such file")
    values, _ = read_values(log)
    found = {}
    for name in names:
        if name not in values:
            raise PostError(f"{log}: no {name}")
        if not math.isfinite(values[name]):
            raise PostError(f"{log}: {name} is {values[name]}")
        found[name] = values[name]
    return found


def wacstriptile(args, accepted=(0,)):
    """The command's output and the last line it wrote on stderr."""
    if not BINARY.is_file():
        raise PostError(f"no {BINARY.relative_to(ROOT)}; build it with cargo build --release --locked")
    done = subprocess.run([str(BINARY), *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    said = done.stderr.strip().splitlines()
    why = said[-1] if said else f"exit code {done.returncode}"
    if done.returncode not in accepted:
        raise PostError(f"{args[0]} {args[1]}: {why}")
    return done, why


def measured(args, names, partial=False):
    """The figures of these names that a measure command prints. With partial, an exit code of 1
    is taken where every one of them was printed, as measure pulse does on a pulse that never
    falls back to 1 %."""
    done, why = wacstriptile(args, (0, 1) if partial else (0,))
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PostError(f"{args[0]} {args[1]} printed {line.strip()!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise PostError(f"{args[0]} {args[1]}: no {', '.join(missing)}" + f" ({why})" * bool(done.returncode))
    return figures


def error_pct(ours, reference, name):
    if reference == 0:
        raise PostError(f"ngspice's {name} is 0")
    return 100 * abs(ours - reference) / abs(reference)


def pulse():
    place = folder()
    ngspice = logged(place / "run.log", ["gain_mv_fc", "tp_ns"])
    rust = measured(["measure", "pulse", place / "pulse.raw", "--node", "out", "--charge", PULSE_CHARGE_FC, "--t0", T0],
                    ["gain_mv_fc", "tp_ns"], partial=True)
    return [
        ("tp_rust_ns", rust["tp_ns"]),
        ("gain_rust_mv_fc", rust["gain_mv_fc"]),
        ("tp_rust_err_pct", error_pct(rust["tp_ns"], ngspice["tp_ns"], "tp_ns")),
        ("gain_rust_err_pct", error_pct(rust["gain_mv_fc"], ngspice["gain_mv_fc"], "gain_mv_fc")),
    ]


def lin():
    figures = measured(["measure", "lin", folder() / "lin.raw", "--node", "out", "--t0", T0], ["gain_mv_fc", "inl_pct"])
    return [("gain_mv_fc", figures["gain_mv_fc"]), ("inl_pct", figures["inl_pct"])]


def subcircuits(netlist):
    """{name: (ports, [(instance, nodes, model, parameters)])} of a SPICE netlist, in lower case."""
    if not netlist.is_file():
        raise PostError(f"{netlist}: no such file")
    found, current = {}, None
    for line in netlist.read_text(errors="replace").lower().replace("\n+", " ").splitlines():
        words = [word for word in line.split() if "=" not in word]
        parameters = dict(word.split("=", 1) for word in line.split() if "=" in word)
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = found[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x" and len(words) > 2:
            current[1].append((words[0], words[1:-1], words[-1], parameters))
    return found


def placed(cells, path, what, netlist):
    """The subcircuit that an instance path below csa places."""
    name = "csa"
    for instance in path.split("."):
        children = {child: model for child, _, model, _ in cells[name][1]}
        if children.get(instance) not in cells:
            raise PostError(f"{netlist}: csa places no {what} {path}")
        name = children[instance]
    return name


def cell_layout(netlist):
    """The input's active finger count, its width in the sizing's fingers of 10 um, and the group
    patterns of each resistor array's units."""
    cells = subcircuits(netlist)
    if "csa" not in cells:
        raise PostError(f"{netlist}: no .subckt csa")
    row = placed(cells, INPUT_ROW, "input row", netlist)
    # a finger is active where its gate is the row's port G, and a dummy ties its gate to the source
    ports, devices = cells[row]
    if "g" not in ports:
        raise PostError(f"{netlist}: the input row {row} has no port G")
    active = [(unit, parameters) for unit, nodes, _, parameters in devices if len(nodes) == 4 and nodes[1] == "g"]
    fingers = len(active)
    try:
        width = sum(float(parameters["w"]) for _, parameters in active)
    except (KeyError, ValueError):
        raise PostError(f"{netlist}: a finger of the input row {row} gives no w in um")
    sizing_fingers = round(width / SIZING_FINGER_UM)
    if fingers == 0 or abs(width - sizing_fingers * SIZING_FINGER_UM) > 1e-6 * width:
        raise PostError(f"{netlist}: the input row {row} is {width:g} um wide, no whole number of the sizing's {SIZING_FINGER_UM:g} um fingers")
    units = {}
    for path, (group_a, group_b) in SIDES.items():
        for unit, nodes, _, _ in cells[placed(cells, path, "resistor array", netlist)][1]:
            side_b = any(node == "b1" or node == "b2" or node.startswith("b_") for node in nodes)
            group = group_b if side_b else group_a
            units.setdefault(group, []).append(rf"^_r\.xdut\.{re.escape(path)}\.{unit}\.")
    return fingers, sizing_fingers, units


def claimed(noise_parts, groups):
    """Fail on a part that more than one group claims, since grouped takes the first."""
    for key in noise_parts:
        claims = [name for name, pattern in groups if PART.search(key) and re.search(pattern, key)]
        if len(claims) > 1:
            raise PostError(f"the noise part {key} falls in the groups {' and '.join(claims)}")


def noise():
    place = folder()
    log, parts = place / "run.log", place / "noise_parts.txt"
    figures = logged(log, ["input_finger_ua", "input_fingers", "gain_mv_fc", "enc_e"])
    for name in ("input_finger_ua", "gain_mv_fc", "enc_e"):
        if figures[name] <= 0:
            raise PostError(f"{log}: {name} is {figures[name]:g}, not positive")
    if not parts.is_file():
        raise PostError(f"{parts}: no such file")
    _, noise_parts = read_values(parts)
    for key, rms in noise_parts.items():
        if not math.isfinite(rms) or rms < 0:
            # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
            raise PostError(f"{parts}: the noise part onoise_total{key} is {rms:g}")
    fingers, sizing_fingers, units = cell_layout(netlist())
    if fingers != figures["input_fingers"]:
        raise PostError(f"{log} counts {figures['input_fingers']:g} input fingers, and the cell has {fingers}")
    groups = [(name, "|".join(patterns + units.get(name, []))) for name, patterns in GROUPS]
    claimed(noise_parts, groups)
    squares, _ = grouped(noise_parts, parts, groups, PART)
    # mV/fC is 1e12 V/C
    volts_per_electron = figures["gain_mv_fc"] * 1e12 * Q_E
    out = [(f"enc_{name}_e", math.sqrt(square) / volts_per_electron) for name, square in squares.items()]

    current = figures["input_finger_ua"] * 1e-6 * fingers
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise PostError("SIGNOFF_CORNER is not set; signoff sets it to the run's corner")
    cdet = os.environ.get("SIGNOFF_CDET", "50p")
    sizing, _ = wacstriptile(["size", "csa", "--cdet", cdet, "--tp", "100n", "--ibias", f"{current:.6g}", "--fingers", sizing_fingers,
                              "--corner", corner, "--json"])
    try:
        estimate = float(json.loads(sizing.stdout)["enc_total_e"])
    except (ValueError, KeyError, TypeError):
        raise PostError("size csa --json printed no enc_total_e")
    return out + [("input_id_ma", current * 1e3), ("enc_rust_e", estimate), ("enc_ratio", estimate / figures["enc_e"])]


def main():
    parser = argparse.ArgumentParser(prog="post.py", description="figures of the csa benches from their run folder, $SIGNOFF_DIR")
    parser.add_argument("bench", choices=["pulse", "lin", "noise", "supply", "overload"])
    args = parser.parse_args()
    try:
        # Check the nodesets first, since ngspice drops one on a missing node and warns only where a
        # tran or an ac follows.
        check_files(folder() / "run.sp", netlist())
        figures = {"pulse": pulse, "lin": lin, "noise": noise, "supply": lambda: [], "overload": lambda: []}[args.bench]()
    except (PostError, NodeError, StudyError, OSError) as error:
        print(f"post.py {args.bench}: {error}", file=sys.stderr)
        sys.exit(1)
    if figures:
        print("\n".join(f"{name} = {value:.6g}" for name, value in figures))


if __name__ == "__main__":
    main()
