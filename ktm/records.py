import csv
import hashlib
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ktm import MeasureError

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
FIGURE = r"^\s*{name}\s*=\s*(\S+)\s*$"

# The step may differ from its mean by this share, which covers the 9 digits wrdata prints.
STEP_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Waveform:
    step: float  # s, first sample at t = 0
    values: np.ndarray

    @property
    def duration(self):
        return self.step * (len(self.values) - 1)


def read_wrdata(path, column="vif"):
    """Read a uniformly stepped ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    return read_columns(path, (column,))[column]


def read_columns(path, columns):
    """Read several columns of one wrdata file, as a Waveform each on the file's shared time step."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"record {path} is empty")

    # Header
    names = lines[0].split()
    for column in columns:
        if not names or names[0].lower() != "time" or column not in names[1:]:
            raise MeasureError(f"record {path}: header {lines[0].strip()!r} does not name time then {column}")
    if len(set(names)) != len(names):
        raise MeasureError(f"record {path}: header {lines[0].strip()!r} repeats a column")
    indices = [names.index(column) for column in columns]

    # Rows
    times = []
    values = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise MeasureError(f"record {path} line {number}: {len(cells)} cells, header has {len(names)}")
        for cell in cells:
            if not NUMBER.fullmatch(cell):
                if cell.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                    raise MeasureError(f"record {path} line {number}: non-finite value {cell}")
                raise MeasureError(f"record {path} line {number}: {cell!r} is not a number")
        times.append(float(cells[0]))
        values.append([float(cells[index]) for index in indices])
    if len(times) < 2:
        raise MeasureError(f"record {path} holds fewer than two rows")

    # Uniform step from t = 0
    times = np.asarray(times)
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not math.isfinite(step) or step <= 0:
        raise MeasureError(f"record {path}: time does not increase")
    if abs(times[0]) > STEP_TOLERANCE * step:
        raise MeasureError(f"record {path}: time starts at {times[0]:g} s, not 0")
    deviation = np.max(np.abs(times - step * np.arange(len(times))))
    if deviation > STEP_TOLERANCE * step:
        raise MeasureError(
            f"record {path}: time step is not uniform (off by {deviation:.3g} s at a {step:.4g} s step)")
    table = np.asarray(values)
    return {column: Waveform(step=float(step), values=table[:, index]) for index, column in enumerate(columns)}


def read_figure(text, name, source="log"):
    """Return the value printed as 'name = number', which must be printed and agree wherever repeated."""
    found = re.findall(FIGURE.format(name=re.escape(name)), text, flags=re.MULTILINE)
    if not found:
        raise MeasureError(f"{source} does not print {name}")
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise MeasureError(f"{source} prints {name} as {found[0]!r}, not a number") from None
    if len(values) > 1:
        raise MeasureError(f"{source} prints {name} with different values: {', '.join(found)}")
    value = values.pop()
    if not math.isfinite(value):
        raise MeasureError(f"{source} prints {name} = {value}")
    return value


def write_csv(path, comments, header, rows):
    """A record of comment lines and CSV rows, written to a .part file and renamed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = io.StringIO()
    csv.writer(body, lineterminator="\n").writerows([header, *rows])  # quotes a cell that holds a comma
    temporary = path.with_suffix(path.suffix + ".part")
    temporary.write_text("".join(f"# {comment}\n" for comment in comments) + body.getvalue())
    temporary.replace(path)


def core_name(core):
    return f"ktm_core from {core}" if core else "ktm_core from its schematic, blocks/ktm_core.spice"


def blob_name(path):
    """Short name that git gives the file's content, so that a record names the model file it ran even
    from a changed tree."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:7]
