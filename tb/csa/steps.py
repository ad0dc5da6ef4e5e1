import argparse
import math
import re
import sys
from pathlib import Path

# The tolerance of each figure at step_scale 1 against the run at 0.1, in percent of the tighter
# run's value where relative and in the figure's own unit where absolute.
TOLERANCES = {
    "pulse": [
        ("gain_mv_fc", "relative", 0.01),
        ("tp_ns", "absolute", 0.05),
        ("fw1pm_ns", "absolute", 1.0),
        ("tp_rust_err_pct", "absolute", 0.05),
        ("gain_rust_err_pct", "absolute", 0.05),
    ],
    "lin": [("inl_pct", "absolute", 0.02), ("gain_mv_fc", "relative", 0.02)],
    "noise": [("gain_mv_fc", "relative", 0.01), ("enc_e", "relative", 0.01)],
    "overload": [("full_scale_v", "relative", 0.01), ("t_recover_720_us", "absolute", 0.05), ("t_recover_us", "absolute", 0.05)],
}
SCALES = ("1", "0.1")
UNITS = {"ns": "ns", "us": "us", "pct": "%", "v": "V", "e": "e-", "fc": "mV/fC"}
# ngspice's own account of a run, as rusage all prints it
COST = [("Accepted timepoints", "accepted points"), ("Rejected timepoints", "rejected points"),
        ("Transient iterations", "iterations"), ("Transient analysis time", "transient s")]
CASE = re.compile(r"(?P<bench>[a-z]+)_(?P<corner>\w+?)_(?P<cdet>\d+(?:\.\d+)?[fp])")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
KIT_DEVICE = re.compile(r"^[xmrc]\S*\s.*\bsky130_fd_pr__\w+", re.IGNORECASE)


class StepsError(Exception):
    pass


def named(path, name, label=None):
    """The one value printed as `name = number` in a file, the first number of its line."""
    pattern = re.compile(rf"^{re.escape(label or name)}\s*=\s*(\S+)")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            number = re.match(NUMBER + r"$", match.group(1))
            if not number or not math.isfinite(float(number.group(1))):
                raise StepsError(f"{path}: {line.strip()!r} has no number")
            found.append(float(number.group(1)))
    if len(set(found)) > 1:
        raise StepsError(f"{path}: {name} is printed with {len(set(found))} values")
    return found[0] if found else None


def run(folder, bench):
    """Figures and cost of one run folder: run.log, cost.txt and, after a post script, post.txt."""
    files = [folder / "run.log", folder / "cost.txt"] + ([folder / "post.txt"] if bench in ("pulse", "lin") else [])
    for path in files:
        if not path.is_file():
            raise StepsError(f"{path}: no such file")
    figures = {}
    for name, _, _ in TOLERANCES[bench]:
        values = {value for value in (named(path, name) for path in files[:1] + files[2:]) if value is not None}
        if not values:
            raise StepsError(f"{folder}: no {name}")
        if len(values) > 1:
            raise StepsError(f"{folder}: {name} differs between run.log and post.txt")
        figures[name] = values.pop()
    cost = {}
    for label, column in COST:
        value = named(files[0], column, label)
        if value is None:
            raise StepsError(f"{files[0]}: no {label}; the run's deck ends with rusage all")
        cost[column] = value
    wall = named(files[1], "wall_s")
    if wall is None:
        raise StepsError(f"{files[1]}: no wall_s")
    cost["wall s"] = wall
    return figures, cost


def unit(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def compared(figure, kind, tolerance, coarse, tight):
    """The difference as text and whether it is within the tolerance."""
    if kind == "relative":
        if tight == 0:
            raise StepsError(f"{figure} is 0 at step_scale 0.1, so it has no relative difference")
        difference = 100 * (coarse - tight) / abs(tight)
        return f"{difference:+.4f} %", f"{tolerance:g} %", abs(difference) <= tolerance
    difference = coarse - tight
    return f"{difference:+.4g} {unit(figure)}", f"{tolerance:g} {unit(figure)}", abs(difference) <= tolerance


def device_lines(cell):
    if not cell.is_file():
        raise StepsError(f"{cell}: no such file")
    return sum(1 for line in cell.read_text(errors="replace").splitlines() if KIT_DEVICE.match(line.strip()))


def report(cases, cell):
    figures_table, cost_table, missed = [], [], []
    for folder in cases:
        match = CASE.fullmatch(folder.name)
        bench, corner, cdet = match.group("bench", "corner", "cdet")
        runs = {scale: run(folder / f"scale_{scale}", bench) for scale in SCALES}
        for figure, kind, tolerance in TOLERANCES[bench]:
            coarse, tight = (runs[scale][0][figure] for scale in SCALES)
            difference, allowed, held = compared(figure, kind, tolerance, coarse, tight)
            figures_table.append(f"| {bench} | {corner} | {cdet} | {figure} | {coarse:.6g} | {tight:.6g} | {difference} | {allowed} | {'yes' if held else 'no'} |")
            if not held:
                missed.append(f"{bench} {figure} at {corner} on {cdet}")
        for scale in SCALES:
            cost = runs[scale][1]
            cost_table.append(f"| {bench} | {corner} | {cdet} | {scale} | " + " | ".join(f"{cost[column]:g}" for _, column in COST) + f" | {cost['wall s']:.1f} |")
    lines = [
        "# Steps against ten times tighter steps",
        "",
        f"Each bench ran on {cell}, with {device_lines(cell)} lines that place a kit device, once as committed "
        "(step_scale 1) and once with its paced steps and step ceiling ten times finer (step_scale 0.1).",
        "",
        "## Figures",
        "",
        "| bench | corner | cdet | figure | step_scale 1 | step_scale 0.1 | difference | tolerance | held |",
        "|---|---|---|---|---|---|---|---|---|",
        *figures_table,
        "",
        "## Cost",
        "",
        "Points, iterations and transient time are ngspice's own account (rusage all), summed over a deck's transients.",
        "",
        "| bench | corner | cdet | step_scale | " + " | ".join(column for _, column in COST) + " | wall s |",
        "|---|---|---|---|" + "---|" * len(COST) + "---|",
        *cost_table,
        "",
    ]
    return "\n".join(lines), missed


def main():
    parser = argparse.ArgumentParser(prog="steps.py", description="the csa benches at step_scale 1 against 0.1, as a report")
    parser.add_argument("--cell", type=Path, required=True, help="the cell's netlist that the benches ran on")
    parser.add_argument("--report", type=Path, required=True, help="the report to write")
    parser.add_argument("cases", type=Path, nargs="+", help="folders BENCH_CORNER_CDET, each with scale_1 and scale_0.1")
    args = parser.parse_args()
    for folder in args.cases:
        match = CASE.fullmatch(folder.name)
        if not match or match.group("bench") not in TOLERANCES:
            parser.error(f"{folder}: not a folder BENCH_CORNER_CDET of the benches {', '.join(TOLERANCES)}")
    try:
        text, missed = report(args.cases, args.cell)
    except (StepsError, OSError) as error:
        print(f"steps.py: {error}", file=sys.stderr)
        sys.exit(1)
    args.report.write_text(text)
    print(text, end="")
    if missed:
        print(f"steps.py: outside the tolerance: {'; '.join(missed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
