import re
from pathlib import Path

KIT_DEVICE = "sky130_fd_pr__"
# nodes of an element ahead of its values, by its first letter; x lines end in their subcircuit
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "l": 2, "m": 4, "o": 4,
               "q": 3, "r": 2, "s": 4, "t": 4, "u": 3, "v": 2, "w": 2, "z": 3}
# words that end the nodes of a controlled source written as an expression
SOURCE_FORMS = re.compile(r"(poly|value|table|vol|cur|laplace|freq)\b", re.IGNORECASE)
NODESET = re.compile(r"v\(\s*([^(),\s]+)\s*\)=(\S+)", re.IGNORECASE)


class NodeError(Exception):
    pass


class Card:
    def __init__(self, line):
        self.lines = [line]
        self.text = None if comment(line) else strip_comment(line)


class Scope:
    """A subcircuit, or a deck's top level, with its own nets and the instances it places."""

    def __init__(self, name, ports=()):
        self.name = name
        self.ports = list(ports)
        self.nets = set(self.ports)
        self.instances = {}

    def inner_nets(self):
        # ngspice names a port's node after the net outside, so only the other nets are nodes here
        return self.nets - set(self.ports) - {"0"}


def comment(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def scanned(text):
    """Each character with whether it stands outside quotes and braces."""
    depth = 0
    quote = None
    for index, char in enumerate(text):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        else:
            yield index, char, depth == 0
            continue
        yield index, char, False


def strip_comment(line):
    for index, char, outside in scanned(line):
        if outside and (char == ";" or (char == "$" and (index == 0 or line[index - 1].isspace()))):
            return line[:index]
    return line


def tokens(text):
    # join "w = 10" into "w=10" so that every parameter is one token
    text = re.sub(r"\s*=\s*", "=", text.strip())
    out = []
    current = ""
    for _, char, outside in scanned(text):
        if char.isspace() and outside:
            if current:
                out.append(current)
            current = ""
            continue
        current += char
    if current:
        out.append(current)
    return out


def cards(text):
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and any(card.text is not None for card in out):
            # Comment lines between continuation lines belong to the card they sit in.
            owner = max(index for index, card in enumerate(out) if card.text is not None)
            for card in out[owner + 1:]:
                out[owner].lines += card.lines
            del out[owner + 1:]
            out[owner].lines.append(line)
            out[owner].text += " " + strip_comment(line.lstrip()[1:])
        else:
            out.append(Card(line))
    return out


def ahead_of_parameters(words):
    """The words before the first parameter or the keyword params:."""
    out = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        out.append(word)
    return out


def instance_parts(words):
    # the nodes and the subcircuit of an x line, ahead of its parameters
    args = ahead_of_parameters(words[1:])
    return args[:-1], (args[-1].lower() if args else "")


def element_nodes(words):
    letter = words[0][0].lower()
    if letter == "x":
        return [node.lower() for node in instance_parts(words)[0]]
    nodes = []
    for word in words[1:1 + NODE_COUNTS.get(letter, 0)]:
        if "=" in word or word[0] in "({'\"" or SOURCE_FORMS.match(word):
            break
        nodes.append(word.lower())
    return nodes


def subcircuit_ports(words):
    """The ports of a .subckt line's words, ahead of its parameters, in lower case."""
    return [word.lower() for word in ahead_of_parameters(words[2:])]


def scopes(text, deck=False):
    """The top level and the subcircuits of a netlist, or of a deck, whose first line is its title."""
    top = Scope("")
    found = {}
    open_ = []
    control = False
    for number, card in enumerate(cards(text)):
        if card.text is None or (deck and number == 0):
            continue
        words = tokens(card.text)
        if not words:
            continue
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
        elif keyword == ".control":
            control = True
        elif keyword == ".subckt" and len(words) > 1:
            scope = Scope(words[1].lower(), subcircuit_ports(words))
            found.setdefault(scope.name, scope)
            open_.append(scope)
        elif keyword == ".ends":
            if open_:
                open_.pop()
        elif not keyword.startswith("."):
            scope = open_[-1] if open_ else top
            scope.nets.update(element_nodes(words))
            if keyword.startswith("x"):
                scope.instances[keyword] = instance_parts(words)[1]
    return top, found


def place(name, top, found):
    """Where a node's path leads: ("net", scope), ("kit", instance path) or (None, why)."""
    *path, net = name.lower().split(".")
    scope = top
    for depth, instance in enumerate(path):
        target = scope.instances.get(instance)
        if target is None:
            return None, f"{'.'.join(path[:depth]) or 'the top level'} places no {instance}"
        if target.startswith(KIT_DEVICE):
            return "kit", ".".join(path[:depth + 1])
        if target not in found:
            return None, f"{'.'.join(path[:depth + 1])} is a {target}, which the netlist does not define"
        scope = found[target]
    if net in scope.inner_nets():
        return "net", scope
    if net in scope.ports:
        return None, f"{net} is a port of {scope.name}, named after the net outside"
    return None, f"{scope.name or 'the top level'} has no net {net}"


def nodesets(text, source):
    """The nodes that a deck's .nodeset cards name, in order, each with its value as written."""
    out = []
    for card in cards(text):
        if card.text is None:
            continue
        words = card.text.split(None, 1)
        if not words or words[0].lower() != ".nodeset":
            continue
        rest = re.sub(r"\s*=\s*", "=", words[1] if len(words) > 1 else "")
        found = NODESET.findall(rest)
        if not found or NODESET.sub("", rest).strip():
            raise NodeError(f"{source}: {card.text.strip()!r} is not a list of v(NODE)=VALUE")
        out += [(name.lower(), value) for name, value in found]
    return out


def lost(names, deck_text, netlist_text):
    """The names of nodes that neither the deck's top level nor the netlist holds, with the reason."""
    top, found = scopes(deck_text, deck=True)
    _, defined = scopes(netlist_text)
    found.update(defined)
    out = []
    for name in names:
        kind, where = place(name, top, found)
        if kind != "net":
            out.append((name, where if kind is None else f"{where} is a kit device"))
    return out


def check(names, deck_text, netlist_text, deck, netlist):
    if not names:
        raise NodeError(f"{deck}: no .nodeset, so the run does not start from the cell's operating point")
    missing = lost(names, deck_text, netlist_text)
    if missing:
        listed = "; ".join(f"v({name}) ({why})" for name, why in missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise NodeError(f"{deck}: {len(missing)} of {len(names)} nodesets find no node in {netlist}: {listed}{more}")
    return len(names)


def check_files(deck, netlist):
    """Fail where a nodeset of a deck that signoff wrote finds no node in the netlist it supplied."""
    for path in (deck, netlist):
        if not Path(path).is_file():
            raise NodeError(f"{path}: no such file")
    deck_text = Path(deck).read_text(errors="replace")
    names = [name for name, _ in nodesets(deck_text, deck)]
    return check(names, deck_text, Path(netlist).read_text(errors="replace"), deck, netlist)
