import re
from pathlib import Path

from ktm import MeasureError

SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
INLINE_COMMENT = re.compile(r";|\s\$(?:\s|$)")
ASSIGNMENT = re.compile(r"([A-Za-z_][\w]*)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")


def parse_number(text):
    """Read a SPICE value such as 2.42e9, 40n, 1.5meg or -30."""
    value = text.strip()
    if value[:1] in "{'\"" and value[-1:] in "}'\"":
        value = value[1:-1].strip()
    match = NUMBER.fullmatch(value)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    mantissa, letters = match.groups()
    letters = letters.lower()
    scale = 1.0
    for suffix in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f"):
        if letters.startswith(suffix):
            scale = SCALE[suffix]
            break
    return float(mantissa) * scale


def strip_comment(line):
    """The line up to its inline comment (';', or '$' standing alone), so offsets into it hold."""
    return INLINE_COMMENT.split(line, 1)[0]


def logical_lines(text):
    """Join '+' continuations and drop comments, giving (line number, text) pairs."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = strip_comment(raw).rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def top_level_params(text):
    """Return every top-level .param assignment as name -> list of raw values."""
    params = {}
    depth = 0
    in_control = False
    for _, line in logical_lines(text):
        word = line.split(None, 1)[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif word == ".param" and depth == 0 and not in_control:
            body = line.split(None, 1)[1] if " " in line else ""
            for name, value in ASSIGNMENT.findall(body):
                params.setdefault(name.lower(), []).append(value)
    return params


def deck_params(path, required, optional=None):
    """Read numeric stimulus parameters from the .param lines of a deck."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"deck {path} does not exist") from None
    found = top_level_params(text)
    values = {}
    wanted = {name: None for name in required}
    wanted.update(optional or {})
    for name, default in wanted.items():
        raws = found.get(name)
        if not raws:
            if name in required:
                raise MeasureError(f"deck {path} has no .param {name}")
            values[name] = default
            continue
        if len(set(raws)) > 1:
            raise MeasureError(f"deck {path} sets .param {name} to different values: {', '.join(raws)}")
        try:
            values[name] = parse_number(raws[0])
        except ValueError:
            raise MeasureError(f"deck {path} has a garbled .param {name}={raws[0]}") from None
    return values
