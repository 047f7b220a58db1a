import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh",
              "cap_cmim", "cap_rfcmim"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$")
SIZE_TOLERANCE = 0.005


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    nodes: list
    model: str
    params: dict
    source: str = ""

    @property
    def w_um(self):
        return self.params["w"] * 1e6 if "w" in self.params else None

    @property
    def l_um(self):
        return self.params["l"] * 1e6 if "l" in self.params else None

    @property
    def ng(self):
        return int(round(self.params.get("ng", 1)))

    @property
    def m(self):
        return int(round(self.params.get("m", 1)))


@dataclass
class Expected:
    cell: str
    name: str
    model: str
    w_um: float
    l_um: float
    ng: int = 1
    m: int = 1
    extra: dict = field(default_factory=dict)


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


# LOGICAL LINES
def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$(?=\s|$)", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


# INSTANCES
def parse_instance(cell, line, where, models=None):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:first], tokens[first:]
    if any("=" not in token for token in assignments):
        raise NetlistError(f"{where}: a node or model after the parameters: {line}")
    if len(positional) < 3:
        raise NetlistError(f"{where}: no nodes or model: {line}")
    if models is not None and positional[-1].lower() not in models:
        return None
    params = {}
    for token in assignments:
        key, _, value = token.partition("=")
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{where}: cannot read {key}={value}") from None
    return Instance(cell, positional[0].upper(), positional[1:-1], positional[-1].lower(), params, where)


def parse_text(text, source="netlist", models=None):
    instances = []
    cells = []
    in_control = False
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            cells.append(parts[1].lower())
        elif word == ".ends":
            if not cells:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            cells.pop()
        elif word.startswith("x"):
            instance = parse_instance(cells[-1] if cells else "", line, where, models)
            if instance is not None:
                instances.append(instance)
    if cells:
        raise NetlistError(f"{source}: subcircuit {cells[-1]} is not closed")
    return instances


def parse_file(path, models=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    return parse_text(path.read_text(), str(path), models)


def kit_instances(paths):
    instances = []
    for path in paths:
        instances += [instance for instance in parse_file(path) if instance.model in KIT_MODELS]
    return instances


# COMPARISON
def close(drawn, wanted):
    return drawn is not None and abs(drawn - wanted) <= SIZE_TOLERANCE * abs(wanted)


def compare(expected, paths):
    """Differences between the printed sizes and the netlists, one line each; empty when they agree."""
    paths = sorted(Path(path) for path in paths)
    if not paths:
        return ["no block netlists found"]
    found = {}
    problems = []
    for instance in kit_instances(paths):
        key = (instance.cell, instance.name)
        if key in found:
            problems.append(f"{instance.source}: {instance.cell} {instance.name} appears twice")
        found[key] = instance

    for item in expected:
        key = (item.cell, item.name.upper())
        instance = found.pop(key, None)
        label = f"{item.cell} {item.name}"
        if instance is None:
            problems.append(f"{label}: not in the netlists")
            continue
        if instance.model != item.model:
            problems.append(f"{label}: model {instance.model}, sized as {item.model}")
        if not close(instance.w_um, item.w_um):
            problems.append(f"{label}: w {instance.w_um} um, sized {item.w_um:.3f} um")
        if not close(instance.l_um, item.l_um):
            problems.append(f"{label}: l {instance.l_um} um, sized {item.l_um:.3f} um")
        if instance.ng != item.ng:
            problems.append(f"{label}: ng {instance.ng}, sized {item.ng}")
        if instance.m != item.m:
            problems.append(f"{label}: m {instance.m}, sized {item.m}")

    for (cell, name), instance in sorted(found.items()):
        problems.append(f"{instance.source}: {cell} {name} ({instance.model}) is not sized")
    return problems
