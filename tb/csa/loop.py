import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from nodes import KIT_DEVICE, NodeError, cards, check, comment, instance_parts, nodesets, scopes, subcircuit_ports, tokens  # noqa: E402

CELL = "csa"
NET = "csa_out"
DRIVE = "csa_drive"
VOLTAGE_PROBE = "vloop_probe"
CURRENT_PROBE = "iloop_probe"
KIT_MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[afpnumkgt])?", re.IGNORECASE)
BAND_HZ = 1.6e6


class LoopError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.end = None
        self.body = []


def subcircuits(deck):
    found = {}
    open_ = []
    for index, card in enumerate(deck):
        if card.text is None:
            continue
        words = tokens(card.text)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            subcircuit = Subcircuit(words[1].lower(), subcircuit_ports(words))
            found.setdefault(subcircuit.name, subcircuit)
            open_.append(subcircuit)
        elif keyword == ".ends" and open_:
            open_.pop().end = index
        elif open_ and not keyword.startswith("."):
            open_[-1].body.append(index)
    return found


def terminals(words, found):
    # each node of an element line with what it is: a drain, a port of a subcircuit, or other
    # A MOSFET's source counts as a drain, since Magic's extraction lists the two in either order.
    letter = words[0][0].lower()
    if letter == "m":
        return [(position, words[position].lower(), "drain" if position in (1, 3) else "other")
                for position in range(1, min(5, len(words)))]
    if letter == "x":
        nodes, target = instance_parts(words)
        if KIT_MOSFET.fullmatch(target) and len(nodes) == 4:
            return [(position + 1, node.lower(), "drain" if position in (0, 2) else "other")
                    for position, node in enumerate(nodes)]
        if target in found:
            ports = len(found[target].ports)
            return [(position + 1, node.lower(), (found[target], position) if position < ports else "other")
                    for position, node in enumerate(nodes)]
        return [(position + 1, node.lower(), "other") for position, node in enumerate(nodes)]
    if letter == "g":
        return [(position, word.lower(), "drain" if position in (1, 2) else "other")
                for position, word in enumerate(words) if position > 0 and "=" not in word]
    return [(position, word.lower(), "other") for position, word in enumerate(words) if position > 0 and "=" not in word]


def reach(found, deck, role, memo, active=frozenset()):
    # what a terminal reaches, followed into a subcircuit through its port
    if not isinstance(role, tuple):
        return {role}
    subcircuit, port = role
    key = (subcircuit.name, port)
    if key in memo:
        return memo[key]
    if key in active:
        return set()
    net = subcircuit.ports[port]
    kinds = set()
    for index in subcircuit.body:
        words = tokens(deck[index].text)
        if words:
            for _, node, inner in terminals(words, found):
                if node == net:
                    kinds |= reach(found, deck, inner, memo, active | {key})
    memo[key] = kinds
    return kinds


def connections(deck, found, subcircuit, net, memo):
    """Each element of a subcircuit on a net with what its terminals there reach, and the element
    names and nets of the subcircuit."""
    on = []
    names = set()
    nets = set()
    for index in subcircuit.body:
        words = tokens(deck[index].text)
        if not words:
            continue
        names.add(words[0].lower())
        positions = []
        kinds = set()
        for position, node, role in terminals(words, found):
            nets.add(node)
            if node != net:
                continue
            positions.append(position)
            kinds |= reach(found, deck, role, memo)
        if positions:
            on.append((index, words, positions, kinds))
    return on, names, nets


def placements(deck, name):
    count = 0
    for card in deck:
        words = tokens(card.text) if card.text is not None else []
        if words and words[0][0].lower() == "x" and instance_parts(words)[1] == name:
            count += 1
    return count


def split(text, source):
    """The netlist with the amplifier output split where the drains on it sit, the elements moved
    and kept, and the instance path of the subcircuit that holds the probe."""
    deck = cards(text)
    found = subcircuits(deck)
    cell = found.get(CELL)
    if cell is None or cell.end is None:
        raise LoopError(f"{source}: no .subckt {CELL} whose net {NET} could be split")
    memo = {}
    subcircuit, net, path = cell, NET, []

    # follow the net down to the subcircuit where the drains sit
    while True:
        on, names, nets = connections(deck, found, subcircuit, net, memo)
        if net not in nets:
            raise LoopError(f"{source}: .subckt {subcircuit.name} has no net {net}")
        moved = [(index, words, positions) for index, words, positions, kinds in on if kinds == {"drain"}]
        kept = [words[0] for _, words, _, kinds in on if kinds != {"drain"}]
        inner = [(words, positions) for _, words, positions, kinds in on
                 if "drain" in kinds and words[0][0].lower() == "x" and instance_parts(words)[1] in found]
        if moved or not inner:
            break
        if len(inner) > 1:
            listed = " and ".join(words[0] for words, _ in inner)
            raise LoopError(f"{source}: the MOSFET drains on {net} in .subckt {subcircuit.name} sit in {listed}, "
                            f"so {NET} can't be split in one place")
        words, positions = inner[0]
        target = found[instance_parts(words)[1]]
        if len(positions) > 1:
            raise LoopError(f"{source}: {words[0]} in .subckt {subcircuit.name} has {len(positions)} ports on {net}, "
                            f"so {NET} can't be split inside it")
        if target.end is None:
            raise LoopError(f"{source}: .subckt {target.name} has no .ends, so {NET} can't be split inside it")
        if placements(deck, target.name) > 1:
            raise LoopError(f"{source}: .subckt {target.name} is placed more than once, so {NET} can't be split inside it")
        path.append(words[0].lower())
        net = target.ports[positions[0] - 1]
        subcircuit = target

    if DRIVE in nets:
        raise LoopError(f"{source}: .subckt {subcircuit.name} already has a net {DRIVE}, so {NET} can't be split into it")
    for probe in (VOLTAGE_PROBE, CURRENT_PROBE):
        if probe in names:
            raise LoopError(f"{source}: .subckt {subcircuit.name} already has an element {probe}, "
                            f"the name of the probe on {NET}")
    if not moved:
        raise LoopError(f"{source}: no connection of {NET} in .subckt {subcircuit.name} reaches only MOSFET drains")
    if not kept:
        raise LoopError(f"{source}: every connection of {NET} in .subckt {subcircuit.name} reaches only MOSFET drains, "
                        "so nothing would stay on the load side")

    # rewrite the moved cards, then place the probe before .ends
    replaced = {}
    for index, words, positions in moved:
        words = list(words)
        for position in positions:
            words[position] = DRIVE
        notes = [line for line in deck[index].lines if comment(line)]
        replaced[index] = notes + [" ".join(words)]
    out = []
    for index, card in enumerate(deck):
        if index == subcircuit.end:
            out += ["* Tian's probe of the loop, 0 V and 0 A at DC",
                    f"{VOLTAGE_PROBE} {net} {DRIVE} dc 0 ac 0",
                    f"{CURRENT_PROBE} 0 {DRIVE} dc 0 ac 0"]
        out += replaced.get(index, card.lines)
    return "\n".join(out) + "\n", [words[0] for _, words, _ in moved], kept, path


def flat(text):
    """Whether the cell places no subcircuit of the netlist's own, as in an extracted netlist."""
    _, found = scopes(text)
    return not any(target in found and not target.startswith(KIT_DEVICE) for target in found[CELL].instances.values())


def mapped(name, flat_netlist):
    # The extracted netlist names the schematic's net x1/n x1_n, and signoff maps plain decks so.
    parts = name.split(".")
    if not flat_netlist or len(parts) < 3 or parts[0] != "xdut":
        return name
    return parts[0] + "." + "_".join(parts[1:])


def deck_text(header, netlist, vdd, cdet, seed, nodeset=None, path=()):
    inside = "".join(f"{instance}." for instance in path)
    probe = f"v.xdut.{inside}{VOLTAGE_PROBE}"
    start = f'.include "{nodeset}"\n' if nodeset else ""
    return f"""csa loop gain by Tian's probe at {NET}, cdet {cdet}
.include "{header}"
.include "{netlist}"
{start}
xdut in out ibias vdd 0 {CELL}
vdd vdd 0 {vdd}
ibias ibias 0 10u
cdet in 0 {cdet}
ctest in 0 1p
cload out 0 10p

.control
set num_threads=1
set rndseed={seed}
alter {probe} acmag=1
ac dec 40 10k 10g
let drive = v(xdut.{inside}{DRIVE})
let load = v(xdut.{NET})
set voltage_plot = $curplot
alter {probe} acmag=0
alter i.xdut.{inside}{CURRENT_PROBE} acmag=1
ac dec 40 10k 10g
let current = i({probe})
let drive = {{$voltage_plot}}.drive
let load = {{$voltage_plot}}.load
* Tian's T = (tv ti - 1)/(tv + ti + 2), tv = -drive/load, ti = -(1 + current)/current, multiplied
* out so that nothing divides by v(csa_out), which an ideal current source as driver holds at zero.
let loop = (drive*(1 + current) - load*current)/(load*(current - 1) - drive*current)
let loop_real = real(loop)
let loop_imag = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_real loop_imag
.endc

.end
"""


def read_loop(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise LoopError(f"{path}: ngspice wrote no loop gain")
    if not lines or lines[0].split() != ["frequency", "loop_real", "loop_imag"]:
        raise LoopError(f"{path}: the first line is not 'frequency loop_real loop_imag'")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            frequency, real, imaginary = (float(word) for word in line.split())
        except ValueError:
            raise LoopError(f"{path}: line {number} {line.strip()!r} is not three numbers")
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)) or frequency <= 0:
            raise LoopError(f"{path}: line {number} {line.strip()!r} is not a finite point at a positive frequency")
        if points and frequency <= points[-1][0]:
            raise LoopError(f"{path}: line {number} does not follow the frequencies up")
        if real == 0 and imaginary == 0:
            raise LoopError(f"{path}: line {number} has a loop gain of zero")
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise LoopError(f"{path}: {len(points)} points, too few for a crossing")
    return points


def figures(points):
    logs = [math.log10(frequency) for frequency, _ in points]
    gains = [20 * math.log10(abs(loop)) for _, loop in points]
    phases = [math.degrees(cmath.phase(points[0][1]))]
    for _, loop in points[1:]:
        step = math.degrees(cmath.phase(loop)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))

    crossings = [k for k in range(len(points) - 1) if (gains[k] >= 0) != (gains[k + 1] >= 0)]
    if not crossings:
        raise LoopError(f"the loop gain does not cross unity between {points[0][0] / 1e6:g} MHz and "
                        f"{points[-1][0] / 1e6:g} MHz (from {gains[0]:.1f} dB to {gains[-1]:.1f} dB)")
    where = [10 ** (logs[k] + gains[k] / (gains[k] - gains[k + 1]) * (logs[k + 1] - logs[k])) for k in crossings]
    if len(crossings) > 1:
        listed = ", ".join(f"{frequency / 1e6:.4g}" for frequency in where)
        raise LoopError(f"the loop gain crosses unity {len(crossings)} times, at {listed} MHz")
    k = crossings[0]
    if gains[k] < 0:
        raise LoopError(f"the loop gain rises through unity at {where[0] / 1e6:.4g} MHz and stays above it")
    fraction = gains[k] / (gains[k] - gains[k + 1])
    phase = phases[k] + fraction * (phases[k + 1] - phases[k])

    band = math.log10(BAND_HZ)
    if not logs[0] <= band <= logs[-1]:
        raise LoopError(f"the sweep from {points[0][0]:g} Hz to {points[-1][0]:g} Hz misses {BAND_HZ:g} Hz")
    j = max(k for k in range(len(logs) - 1) if logs[k] <= band)
    band_db = gains[j] + (band - logs[j]) / (logs[j + 1] - logs[j]) * (gains[j + 1] - gains[j])
    return {"pm_deg": 180 + phase, "loop_crossover_mhz": where[0] / 1e6, "loop_gain_1p6mhz": 10 ** (band_db / 20)}


def printed(value):
    # four significant digits without an exponent, which signoff could take for a lost prefix
    digits = max(0, 3 - math.floor(math.log10(abs(value)))) if value else 0
    return f"{value:.{digits}f}"


def setting(name, default=None):
    value = os.environ.get(name, "").strip()
    if not value:
        if default is None:
            raise LoopError(f"{name} is not set; signoff sets it for a command bench")
        return default
    return value


def spice_number(name, value):
    if not NUMBER.fullmatch(value):
        raise LoopError(f"{name}={value!r} is not a number with an optional SPICE suffix")
    return value


def ngspice_problems(log):
    return [line.strip() for line in log.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)]


def run(nodeset):
    netlist = Path(setting("SIGNOFF_NETLIST"))
    header = Path(setting("SIGNOFF_HEADER"))
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = spice_number("SIGNOFF_VDD", setting("SIGNOFF_VDD"))
    cdet = spice_number("SIGNOFF_CDET", setting("SIGNOFF_CDET", "50p"))
    seed = setting("SIGNOFF_SEED", "1")
    if not seed.isdigit():
        raise LoopError(f"SIGNOFF_SEED={seed!r} is not a whole number")
    for name, path in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", header)):
        if not path.is_file():
            raise LoopError(f"{name}={path}: no such file")
    if not folder.is_dir():
        raise LoopError(f"SIGNOFF_DIR={folder}: no such folder")
    if nodeset is not None and not nodeset.is_file():
        raise LoopError(f"--nodeset {nodeset}: no such file")

    # split csa_out and place the probe
    source = netlist.read_text()
    text, moved, kept, inside = split(source, netlist)
    cells = folder / "loop_cells.spice"
    cells.write_text(text)
    listing = folder / "loop_split.txt"
    listing.write_text(f"* split in {'.'.join(['xdut', *inside])}\n{DRIVE}\n" + "".join(f"  {name}\n" for name in moved)
                       + f"{NET}\n" + "".join(f"  {name}\n" for name in kept))
    print(f"{NET} split with {len(moved)} of {len(moved) + len(kept)} connections on {DRIVE} ({listing.name})")

    # nodesets named as on this netlist
    start = None
    if nodeset is not None:
        flat_netlist = flat(source)
        entries = [(mapped(name, flat_netlist), value) for name, value in nodesets(nodeset.read_text(), nodeset)]
        start = folder / "loop_nodeset.spice"
        named = "each x1.n named x1_n for the flat" if flat_netlist else "as written, for the hierarchical"
        start.write_text(f"* nodesets of {nodeset.resolve()} {named} netlist {netlist}\n"
                         + "".join(f".nodeset v({name})={value}\n" for name, value in entries))

    # two AC runs of Tian's probe
    bench = folder / "loop.sp"
    bench_text = deck_text(header.resolve(), cells.resolve(), vdd, cdet, seed, start and start.resolve(), inside)
    bench.write_text(bench_text)
    if start is not None:
        check([name for name, _ in entries], bench_text, text, nodeset, cells)
    data = folder / "loop.txt"
    data.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", bench.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH")
    log = folder / "loop.log"
    log.write_text(result.stdout + result.stderr)
    problems = ngspice_problems(result.stdout + result.stderr)
    if result.returncode != 0:
        first = f" ({problems[0]!r})" if problems else ""
        raise LoopError(f"ngspice failed on {bench} with exit {result.returncode}{first}; see {log}")
    if problems:
        raise LoopError(f"ngspice reported {problems[0]!r} on {bench}; see {log}")

    for name, value in figures(read_loop(data)).items():
        print(f"{name} = {printed(value)}")


def main():
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("--nodeset", type=Path, help="nodesets of the cell placed as xdut, the start of the operating point")
    args = parser.parse_args()
    try:
        run(args.nodeset)
    except (LoopError, NodeError, OSError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
