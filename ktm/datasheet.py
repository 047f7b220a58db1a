import argparse
import cmath
import csv
import difflib
import fnmatch
import math
import re
import string
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError
from ktm import intercept
from ktm import trimfit

HELP = """\
Writes doc/datasheet.md and its plots in doc/plots/ from committed inputs only: the locked limits,
signoff/pending, the snapshot of signoff's values, the model records and the transistor runs against
code in doc/records/, the trim register's pin table and, once the register exists, its note. The text
is that of ktm/datasheet_template.md, whose placeholders must match the generated tables and lists
exactly. A missing or garbled input stops it with an error before anything is written. --check
builds the datasheet in a scratch folder and compares it with the committed doc/datasheet.md."""

CONFIG_NAME = "keitrimmixer"
LIMITS = Path("signoff/keitrimmixer.limits.toml")
PENDING = Path("signoff/pending")
RECORDS = Path("doc/records")
SNAPSHOT = RECORDS / "signoff_values.csv"
REGISTER_PORTS = RECORDS / "trim_register_ports.csv"
REGISTER_NOTE = Path("doc/notes/trim_register.md")
REGISTER_RTL = Path("rtl/ktm_trim_reg.sv")
REGISTER_PENDING = "trim_register"
LAYOUT = Path("doc/layout.png")
DATASHEET = Path("doc/datasheet.md")
TEMPLATE = Path(__file__).with_name("datasheet_template.md")
PLOTS = Path("doc/plots")

SNAPSHOT_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("schematic", "configured", "layout")
CODES_COLUMNS = ("code", "iip2_dbm", "im2_phase_deg")
SAMPLES_COLUMNS = ("sample", "code", "code_clipped", "iip2_trimmed_dbm", "transistor_iip2_trimmed_dbm",
                   "difference_db")
SAMPLES_WITH_CODES = ("sample", "code", "code_clipped", "iip2_trimmed_dbm", "transistor_code",
                      "transistor_iip2_trimmed_dbm", "difference_db")
BLOCKER_COLUMNS = ("prf_dbm", "code", "iip2_dbm", "iip3_dbm")
CODE_RUNS_COLUMNS = ("code", "iip2_dbm", "iip3_dbm", "im2_re_uv", "im2_im_uv", "fund_db", "power_in_dbm")
FIT_COLUMNS = ("name", "value")
REGISTER_COLUMNS = ("port", "direction", "description")

CODES = tuple(range(-32, 32))
SWEEP_CORNERS = ("tt", "slow")
BLOCKER_CORNER = "tt"
FIT_REQUIRED = ("gain_err_db", "gain_db", "transistor_gain_db")
DIFFERENCE_TOLERANCE = 0.015  # dB, three figures each rounded to 0.01 dB
IIP2_TOLERANCE = 0.01  # dB, between a run's IIP2 and that of its rounded IM2 phasor
MODEL_PENDING = "model_trim_lever"  # while pending, the model's IIP2 records do not hold for the product

COMMIT = re.compile(r"\b(?:at|commit) ([0-9a-f]{7,40})\b")
RUN = re.compile(r"(?:\b(?:at|on) )?\bcommit [0-9a-f]{7,40}\b(?: with uncommitted changes)?"
                 r"|\bat [0-9a-f]{7,40}\b(?: with uncommitted changes)?")
WRITER = re.compile(r"\bmake [A-Za-z][\w.-]*|\bpython3 -m ktm\.\w+")
ORIGINS = {"model": (r"\bmodel\b", "the model"), "transistor": (r"\btransistors?\b", "transistors")}
INTEGER = re.compile(r"[+-]?\d+")
WHERE = re.compile(r"(\S+)(?: sample (\d+))?")
FRAGMENT = re.compile(r"^<!-- (\w+) -->$", re.MULTILINE)

# Where each bench takes its circuit from. A bench that is missing here stops the build.
SOURCES = {
    "gain": "extracted core",
    "twotone": "extracted core",
    "trim": "extracted core",
    "trimheld": "extracted core",
    "power": "extracted core",
    "trimspan": "schematic (ktm_load)",
    "noise": "schematic blocks",
    "model": "model against extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed trim register",
}

ESTIMATED = ("noise",)  # benches whose figures the template qualifies as estimates

FORMATS = {"dBm": "{:+.2f}", "dB": "{:.2f}", "mW": "{:.2f}", "%": "{:.4g}", "ns": "{:.3f}"}  # by unit, else {:g}

PLOT_SIZE = (6.0, 4.0)  # in, at 100 dpi
PLOT_DPI = 100


# INPUTS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    corners: tuple

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def meets(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


@dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    value: float


@dataclass(frozen=True)
class Record:
    path: Path
    notes: tuple
    columns: tuple
    rows: tuple  # (line number, cells) pairs

    def fail(self, number, text):
        raise MeasureError(f"{self.path} line {number}: {text}")


def read_text(root, path, what):
    try:
        return (root / path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{what} {path} does not exist") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{what} {path} is not text") from None


def read_record(root, path, columns, what, alternative=None):
    """Leading comment lines, then a CSV header with exactly these columns (or the alternative), then rows."""
    lines = read_text(root, path, what).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    notes = []
    while len(notes) < len(lines) and lines[len(notes)].startswith("#"):
        notes.append(lines[len(notes)].lstrip("#").strip())
    body = lines[len(notes):]
    if not body:
        raise MeasureError(f"{what} {path} has no header line")
    header = tuple(cell.strip() for cell in next(csv.reader([body[0]])))
    if header not in (columns, alternative):
        raise MeasureError(f"{what} {path}: header {body[0]!r} is not {','.join(columns)}")
    columns = header
    rows = []
    for number, line in enumerate(body[1:], start=len(notes) + 2):
        if not line.strip() or line.startswith("#"):
            raise MeasureError(f"{path} line {number}: a blank or comment line among the rows")
        cells = next(csv.reader([line]))
        if len(cells) != len(columns):
            raise MeasureError(f"{path} line {number}: {len(cells)} cells, the header has {len(columns)}")
        rows.append((number, tuple(cell.strip() for cell in cells)))
    if not rows:
        raise MeasureError(f"{what} {path} holds no rows")
    return Record(path, tuple(notes), columns, tuple(rows))


def real(record, number, text, name):
    try:
        value = float(text)
    except ValueError:
        record.fail(number, f"{name} {text!r} is not a number")
    if not math.isfinite(value):
        record.fail(number, f"{name} is {text}, not finite")
    return value


def integer(record, number, text, name):
    if not INTEGER.fullmatch(text):
        record.fail(number, f"{name} {text!r} is not an integer")
    return int(text)


def trim_code(record, number, text):
    code = integer(record, number, text, "code")
    if code not in CODES:
        record.fail(number, f"code {code} is outside -32..+31")
    return code


def read_limits(root):
    text = read_text(root, LIMITS, "limits file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"limits file {LIMITS} does not parse: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            passives = [entry.get(part, "typical") for part in ("res", "cap", "hbt")]
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                  float(entry["temp"]),
                                  passives[0] if len(set(passives)) == 1 else
                                  ", ".join(f"{part} {value}" for part, value in
                                            zip(("res", "cap", "hbt"), passives))))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"limits file {LIMITS}: corner {entry.get('name', '?')} lacks a name, "
                               f"process, vdd or temp") from None
    if not corners:
        raise MeasureError(f"limits file {LIMITS} has no [[corner]]")
    names = [corner.name for corner in corners]
    rows = []
    for entry in table.get("spec", []):
        name = entry.get("name")
        figure = entry.get("figure", "")
        if not name or not re.fullmatch(r"\w+\.\w+", figure):
            raise MeasureError(f"limits file {LIMITS}: row {name or '?'} has no figure of the form BENCH.NAME")
        bounds = [entry.get(key) for key in ("min", "max")]
        if all(bound is None for bound in bounds) or not all(
                bound is None or isinstance(bound, (int, float)) for bound in bounds):
            raise MeasureError(f"limits file {LIMITS}: row {name} has no numeric min or max")
        corners_of = tuple(entry.get("corners", names))
        unknown = [corner for corner in corners_of if corner not in names]
        if unknown:
            raise MeasureError(f"limits file {LIMITS}: row {name} names corner {unknown[0]}, which is not defined")
        samples = entry.get("samples", 0)
        if not isinstance(samples, int) or samples < 0:
            raise MeasureError(f"limits file {LIMITS}: row {name} has samples = {samples!r}, not a count")
        rows.append(Row(name, figure, str(entry.get("unit", "")), bounds[0], bounds[1],
                        bool(entry.get("stretch", False)), samples, corners_of))
    if not rows:
        raise MeasureError(f"limits file {LIMITS} has no [[spec]] row")
    return corners, rows


def read_pending(root):
    pending = []
    for number, line in enumerate(read_text(root, PENDING, "pending list").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise MeasureError(f"{PENDING} line {number}: {parts[0]} has no reason")
        pending.append((parts[0], parts[1].strip()))
    return pending


def covers(key, name):
    """Whether the pending key NAME:spec:ROW covers the limits row of that name."""
    parts = key.split(":")
    return (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(CONFIG_NAME, parts[0])
            and fnmatch.fnmatchcase(name, parts[2]))


def pending_row(pending, row):
    return next((reason for key, reason in pending if covers(key, row.name)), None)


def read_snapshot(root, rows):
    """The run named on the snapshot's first line, and each row's values."""
    record = read_record(root, SNAPSHOT, SNAPSHOT_COLUMNS, "snapshot")
    if not record.notes or not COMMIT.search(record.notes[0]):
        first = read_text(root, SNAPSHOT, "snapshot").splitlines()[0]
        raise MeasureError(f"snapshot {SNAPSHOT}: the first line must be a comment that names the run "
                           f"and its commit (such as '# .ci/run in a clean clone at 1214d94'), not {first!r}")
    by_name = {row.name: row for row in rows}
    values = {row.name: [] for row in rows}
    for number, (name, where, text, unit, netlist) in record.rows:
        row = by_name.get(name)
        if row is None:
            record.fail(number, f"row {name!r} is not in {LIMITS}")
        match = WHERE.fullmatch(where)
        if not match:
            record.fail(number, f"where {where!r} is not 'CORNER' or 'CORNER sample N'")
        corner, sample = match.group(1), match.group(2)
        if corner not in row.corners:
            record.fail(number, f"row {name} is not held at corner {corner!r}")
        if (sample is None) != (row.samples == 0):
            record.fail(number, f"row {name} has {row.samples} samples, but where reads {where!r}")
        if sample is not None and not 1 <= int(sample) <= row.samples:
            record.fail(number, f"row {name} has no sample {sample}")
        if unit != row.unit:
            record.fail(number, f"row {name} is in {row.unit!r}, not {unit!r}")
        if netlist not in NETLISTS:
            record.fail(number, f"netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        values[name].append(Value(corner, None if sample is None else int(sample),
                                  real(record, number, text, "value")))
    return record.notes[0], values


def named_record(root, path, columns, origin, alternative=None):
    """A record whose comment lines name the command that wrote it, its run's commit and its origin."""
    what = f"{origin} record"
    record = read_record(root, path, columns, what, alternative)
    text = " ".join(record.notes)
    word, name = ORIGINS[origin]
    if not record.notes:
        raise MeasureError(f"{what} {path} begins with no comment line naming the command and run that wrote it")
    if not WRITER.search(text):
        raise MeasureError(f"{what} {path}: its comment lines name no make target or python3 -m ktm command")
    if not COMMIT.search(text):
        raise MeasureError(f"{what} {path}: its comment lines name no commit of the run that wrote it")
    if not re.search(word, WRITER.sub("", text), re.IGNORECASE):
        raise MeasureError(f"{what} {path}: its comment lines do not say that it comes from {name}")
    return record


def read_codes(root, corner):
    record = named_record(root, RECORDS / f"model_codes_{corner}.csv", CODES_COLUMNS, "model")
    sweep = {}
    for number, (code, iip2, phase) in record.rows:
        code = trim_code(record, number, code)
        if code in sweep:
            record.fail(number, f"code {code} is repeated")
        sweep[code] = (real(record, number, iip2, "iip2_dbm"), real(record, number, phase, "im2_phase_deg"))
    if len(sweep) != len(CODES):
        raise MeasureError(f"model record {record.path} holds {len(sweep)} codes, not all 64")
    return record, dict(sorted(sweep.items()))


@dataclass(frozen=True)
class CodeRuns:
    """Transistor two-tone runs at a few codes, and the least-squares line through their IM2 phasors."""
    record: Record
    points: dict  # code -> (IIP2 in dBm, IM2 phasor in V)
    power_dbm: float
    fund_db: float  # mean over the runs
    fit: trimfit.AffineFit

    def iip2(self, im2):
        return intercept.iip2_dbm(self.power_dbm, self.fund_db, im2)

    @property
    def misfit(self):
        """Largest distance of a run's IM2 phasor from the line, in V."""
        return max(abs(im2 - self.fit.at(code)) for code, (_, im2) in self.points.items())


def read_code_runs(root, corner):
    record = named_record(root, RECORDS / f"transistor_codes_{corner}.csv", CODE_RUNS_COLUMNS, "transistor")
    points, funds, powers = {}, [], set()
    for number, cells in record.rows:
        code = trim_code(record, number, cells[0])
        if code in points:
            record.fail(number, f"code {code} is repeated")
        iip2, _, real_uv, imaginary_uv, fund, power = (real(record, number, text, name)
                                                       for text, name in zip(cells[1:], CODE_RUNS_COLUMNS[1:]))
        im2 = complex(real_uv, imaginary_uv) * 1e-6
        if not im2:
            record.fail(number, "the IM2 phasor is zero")
        expected = intercept.iip2_dbm(power, fund, im2)
        if abs(iip2 - expected) > IIP2_TOLERANCE:
            record.fail(number, f"iip2_dbm {iip2:+.3f} is not the IIP2 of the row's IM2 phasor, {expected:+.3f} dBm")
        points[code] = (iip2, im2)
        funds.append(fund)
        powers.add(power)
    if len(powers) != 1:
        raise MeasureError(f"transistor record {record.path}: the runs are at tone powers "
                           f"{', '.join(f'{power:g}' for power in sorted(powers))} dBm, not at one")
    try:
        fit = trimfit.least_squares(list(points), [im2 for _, im2 in points.values()])
    except MeasureError as error:
        raise MeasureError(f"transistor record {record.path}: {error}") from None
    return CodeRuns(record, dict(sorted(points.items())), powers.pop(), sum(funds) / len(funds), fit)


@dataclass(frozen=True)
class Sample:
    sample: int
    code: int
    clipped: bool
    model_dbm: float
    transistor_code: int | None
    transistor_dbm: float
    difference_db: float


def read_samples(root, corner):
    record = named_record(root, RECORDS / f"model_samples_{corner}.csv", SAMPLES_COLUMNS, "model",
                          SAMPLES_WITH_CODES)
    samples = {}
    for number, row in record.rows:
        cells = dict(zip(record.columns, row))
        sample = integer(record, number, cells["sample"], "sample")
        if sample < 1 or sample in samples:
            record.fail(number, f"sample {sample} is repeated or below 1")
        code = trim_code(record, number, cells["code"])
        clipped = integer(record, number, cells["code_clipped"], "code_clipped")
        if clipped not in (0, 1):
            record.fail(number, f"code_clipped is {clipped}, not 0 or 1")
        if clipped and code not in (CODES[0], CODES[-1]):
            record.fail(number, f"code {code} is marked clipped but lies inside the range")
        model, transistor, difference = (real(record, number, cells[name], name) for name in SAMPLES_COLUMNS[3:])
        transistor_code = trim_code(record, number, cells["transistor_code"]) if "transistor_code" in cells else None
        if abs(difference - (model - transistor)) > DIFFERENCE_TOLERANCE:
            record.fail(number, f"difference_db {difference:+.2f} is not the model's {model:+.2f} dBm "
                                f"less the transistors' {transistor:+.2f} dBm")
        samples[sample] = Sample(sample, code, bool(clipped), model, transistor_code, transistor, difference)
    return record, [samples[key] for key in sorted(samples)]


def read_blocker(root, corner):
    record = named_record(root, RECORDS / f"model_blocker_{corner}.csv", BLOCKER_COLUMNS, "model")
    points = {}
    for number, cells in record.rows:
        prf = real(record, number, cells[0], "prf_dbm")
        code = trim_code(record, number, cells[1])
        if (code, prf) in points:
            record.fail(number, f"code {code} at {prf:g} dBm is repeated")
        points[(code, prf)] = (real(record, number, cells[2], "iip2_dbm"), real(record, number, cells[3], "iip3_dbm"))
    if len({prf for _, prf in points}) < 2:
        raise MeasureError(f"model record {record.path} holds fewer than two blocker powers")
    return record, dict(sorted(points.items()))


def read_fit(root, corner):
    record = named_record(root, RECORDS / f"model_fit_{corner}.csv", FIT_COLUMNS, "model")
    figures = {}
    for number, (name, value) in record.rows:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            record.fail(number, f"name {name!r} is not a figure name")
        if name in figures:
            record.fail(number, f"figure {name} is repeated")
        figures[name] = real(record, number, value, name)
    missing = [name for name in FIT_REQUIRED if name not in figures]
    if missing:
        raise MeasureError(f"model record {record.path} lacks {', '.join(missing)}")
    return record, figures


def read_register(root, pending):
    """The register's pin table, and its frame section, or None while the register is not yet expected."""
    record = read_record(root, REGISTER_PORTS, REGISTER_COLUMNS, "register table")
    for number, (port, direction, description) in record.rows:
        if not port or direction not in ("in", "out", "inout") or not description:
            record.fail(number, "a pin needs a name, a direction (in, out or inout) and a description")
    expected = (root / REGISTER_RTL).exists() or not any(key == REGISTER_PENDING for key, _ in pending)
    if not (root / REGISTER_NOTE).exists():
        if expected:
            raise MeasureError(f"{REGISTER_NOTE} does not exist, but the register is no longer pending "
                               f"or {REGISTER_RTL} exists")
        return record, None
    return record, frame_section(read_text(root, REGISTER_NOTE, "register note"))


def frame_section(text):
    """Body of the note's first section whose heading names the frame, up to the next heading."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"#{2,3} ", line) and re.search(r"\bframes?\b", line, re.IGNORECASE):
            level = len(line) - len(line.lstrip("#"))
            body = []
            for following in lines[index + 1:]:
                heading = re.match(r"(#+) ", following)
                if heading and len(heading.group(1)) <= level:
                    break
                body.append(following)
            section = "\n".join(body).strip()
            if section:
                return section
    raise MeasureError(f"{REGISTER_NOTE} has no section whose heading names the frame, or that section is empty")


@dataclass(frozen=True)
class Inputs:
    corners: list
    rows: list
    pending: list
    run: str
    values: dict
    codes: dict
    code_runs: dict
    samples: dict
    blocker: tuple
    fits: dict
    register: Record
    frame: str | None


def read_inputs(root):
    root = Path(root)
    corners, rows = read_limits(root)
    pending = read_pending(root)
    run, values = read_snapshot(root, rows)
    unknown = sorted({row.bench for row in rows} - set(SOURCES))
    if unknown:
        raise MeasureError(f"bench {unknown[0]} has no source in ktm.datasheet, so its figures cannot be labelled")
    if not (root / LAYOUT).is_file():
        raise MeasureError(f"layout picture {LAYOUT} does not exist")
    register, frame = read_register(root, pending)
    return Inputs(
        corners=corners, rows=rows, pending=pending, run=run, values=values,
        codes={corner: read_codes(root, corner) for corner in SWEEP_CORNERS},
        code_runs={corner: read_code_runs(root, corner) for corner in SWEEP_CORNERS},
        samples={corner: read_samples(root, corner) for corner in SWEEP_CORNERS},
        blocker=read_blocker(root, BLOCKER_CORNER),
        fits={corner.name: read_fit(root, corner.name) for corner in corners},
        register=register, frame=frame)


def missing_inputs(root):
    """The committed inputs that a rebuild needs and that do not exist (the datasheet itself is not one)."""
    root = Path(root)
    corners = [corner.name for corner in read_limits(root)[0]] if (root / LIMITS).is_file() else []
    needed = [LIMITS, PENDING, SNAPSHOT, REGISTER_PORTS, LAYOUT,
              *(RECORDS / f"model_{kind}_{corner}.csv" for kind in ("codes", "samples") for corner in SWEEP_CORNERS),
              *(RECORDS / f"transistor_codes_{corner}.csv" for corner in SWEEP_CORNERS),
              RECORDS / f"model_blocker_{BLOCKER_CORNER}.csv",
              *(RECORDS / f"model_fit_{corner}.csv" for corner in corners)]
    return [path for path in needed if not (root / path).is_file()]


# RESULTS

@dataclass(frozen=True)
class Verdict:
    row: Row
    cells: dict
    unmet: tuple
    missing: tuple
    reason: str | None

    @property
    def met(self):
        return not self.unmet and not self.missing

    @property
    def status(self):
        if self.met:
            return "met"
        if len(self.missing) == len(self.row.corners):
            return "not measured"
        parts = []
        if self.unmet:
            parts.append("unmet at " + ", ".join(self.unmet))
        if self.missing:
            parts.append("no value at " + ", ".join(self.missing))
        return " and ".join(parts)


def number(value, unit):
    return FORMATS.get(unit, "{:g}").format(value)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    bound = "{:+g}" if row.unit == "dBm" else "{:g}"
    if row.minimum is not None and row.maximum is not None:
        return f"{bound.format(row.minimum)} to {bound.format(row.maximum)}{unit}"
    if row.minimum is not None:
        return f">= {bound.format(row.minimum)}{unit}"
    return f"<= {bound.format(row.maximum)}{unit}"


def judge(row, values, reason):
    cells, unmet, missing = {}, [], []
    for corner in row.corners:
        found = [value for value in values if value.corner == corner]
        if row.samples:
            by_sample = {}
            for value in found:
                by_sample.setdefault(value.sample, []).append(value.value)
            parts = [f"{', '.join(number(value, row.unit) for value in by_sample[sample])} ({sample})"
                     for sample in sorted(by_sample)]
            complete = all(sample in by_sample for sample in range(1, row.samples + 1))
        else:
            parts = [number(value.value, row.unit) for value in found]
            complete = bool(found)
        cells[corner] = ", ".join(parts) if parts else "none"
        if not complete:
            missing.append(corner)
        if any(not row.meets(value.value) for value in found):
            unmet.append(corner)
    verdict = Verdict(row, cells, tuple(unmet), tuple(missing), reason)
    if not verdict.met and not row.stretch and reason is None:
        raise MeasureError(f"row {row.name} is not met in {SNAPSHOT} ({verdict.status}), and {PENDING} "
                           f"has no row for it")
    return verdict


def worst_per_corner(row, values):
    worst = {}
    for value in values:
        if value.corner not in worst or row.margin(value.value) < row.margin(worst[value.corner]):
            worst[value.corner] = value.value
    return worst


# MARKDOWN

def cell(text):
    return str(text).replace("|", r"\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def provenance(record):
    return f"{record.path} (" + ", ".join(f'"{note}"' for note in record.notes) + ")"


def paths(records):
    return " and ".join(str(record.path) for record in records)


def runs(records):
    """The commit phrase of each record's comment lines, such as 'at commit d40cc80 with uncommitted changes'."""
    return " and ".join(dict.fromkeys(RUN.search(" ".join(record.notes)).group(0) for record in records))


def signed(code):
    return f"{code:+d}" if code else "0"


# TEMPLATE

class Template:
    """The datasheet's text, then its fragments, each after a line <!-- name -->, all with $placeholders."""

    def __init__(self, path=None):
        self.path = Path(path or TEMPLATE)
        parts = FRAGMENT.split(read_text(Path(), self.path, "template"))
        names = ["datasheet", *parts[1::2]]
        repeated = sorted({name for name in names if names.count(name) > 1})
        unknown = sorted(set(names) - set(FRAGMENTS))
        absent = sorted(set(FRAGMENTS) - set(names))
        for problem, found in (("repeats", repeated), ("holds unknown", unknown), ("lacks", absent)):
            if found:
                raise MeasureError(f"template {self.path} {problem} fragment {', '.join(found)}")
        self.pieces = {name: string.Template(text.strip("\n")) for name, text in zip(names, parts[0::2])}
        for name, piece in self.pieces.items():
            if not piece.is_valid():
                raise MeasureError(f"template {self.path}: fragment {name} holds a $ that starts no placeholder")

    def fill(self, name, **values):
        piece = self.pieces[name]
        held = set(piece.get_identifiers())
        problems = [f"${key} is not filled by ktm.datasheet" for key in sorted(held - set(values))]
        problems += [f"${key} is filled by ktm.datasheet but not held" for key in sorted(set(values) - held)]
        if problems:
            raise MeasureError(f"template {self.path}, fragment {name}: {'; '.join(problems)}")
        return piece.substitute({key: "\n".join(value) if isinstance(value, list) else value
                                 for key, value in values.items()})


FRAGMENTS = ("datasheet", "frame", "frame_missing", "open_rows", "stretch_reason",
             *(f"estimate_{bench}" for bench in ESTIMATED), "codes_record", "samples_corner",
             "model_not_held", "open_items", "no_open_items")


# RENDERING

def results_fills(inputs, template, verdicts):
    names = [corner.name for corner in inputs.corners]
    results = table(
        ["row", "kind", "limit", *names, "figure", "source", "status"],
        [[verdict.row.name, "stretch" if verdict.row.stretch else "binding", limit_text(verdict.row),
          *(verdict.cells.get(name, "") for name in names), verdict.row.figure, SOURCES[verdict.row.bench],
          verdict.status] for verdict in verdicts])
    stretch = template.fill("stretch_reason", pending=PENDING)
    open_rows = [f"- {verdict.row.name} ({verdict.status}): {stretch if verdict.reason is None else verdict.reason}"
                 for verdict in verdicts if not verdict.met or verdict.reason is not None]
    open_block = template.fill("open_rows", pending=PENDING, rows=open_rows)
    benches = {row.bench for row in inputs.rows}
    estimates = {bench: template.fill(f"estimate_{bench}") for bench in ESTIMATED}
    return dict(
        snapshot=SNAPSHOT, run=inputs.run, results=results, open_rows=open_block if open_rows else "",
        estimates="\n\n".join(text for bench, text in estimates.items() if bench in benches),
        corner_sources=" and ".join(dict.fromkeys((SOURCES["gain"], SOURCES["twotone"]))))


def code_fills(inputs, template):
    """The model's IIP2 against code, and the transistor runs beside it with their fitted line."""
    models = [inputs.codes[corner][0] for corner in SWEEP_CORNERS]
    codes_records = []
    for corner in SWEEP_CORNERS:
        record, sweep = inputs.codes[corner]
        best = max(sweep, key=lambda code: sweep[code][0])
        codes_records.append(template.fill("codes_record", corner=corner, provenance=provenance(record),
                                           code=signed(best), iip2=f"{sweep[best][0]:+.2f}"))
    header = ["code"]
    for corner in SWEEP_CORNERS:
        header += [f"IIP2 {corner} (dBm)", f"IM2 phase {corner} (deg)"]
    codes_table = table(header, [[signed(code), *(text for corner in SWEEP_CORNERS for text in (
        f"{inputs.codes[corner][1][code][0]:+.2f}", f"{inputs.codes[corner][1][code][1]:.1f}"))] for code in CODES])

    # Transistor runs
    measured = [inputs.code_runs[corner] for corner in SWEEP_CORNERS]
    header = ["code"]
    for corner in SWEEP_CORNERS:
        header += [f"IIP2 {corner} (dBm)", f"fitted {corner} (dBm)", f"IM2 phase {corner} (deg)"]
    rows = []
    for code in sorted({code for transistor in measured for code in transistor.points}):
        row = [signed(code)]
        for transistor in measured:
            if code not in transistor.points:
                row += ["", "", ""]
                continue
            iip2, im2 = transistor.points[code]
            row += [f"{iip2:+.2f}", f"{transistor.iip2(transistor.fit.at(code)):+.2f}",
                    f"{math.degrees(cmath.phase(im2)):.1f}"]
        rows.append(row)
    fits = [[corner, f"{transistor.fit.null:+.2f}", f"{transistor.iip2(transistor.fit.residual):+.2f}",
             f"{transistor.misfit * 1e6:.3f}"] for corner, transistor in zip(SWEEP_CORNERS, measured)]
    return dict(
        sweep_corners=" and ".join(SWEEP_CORNERS), codes_records=codes_records, codes_table=codes_table,
        codes_paths=paths(models), codes_runs=runs(models),
        transistor_records=[f"- {corner}: {provenance(transistor.record)}"
                            for corner, transistor in zip(SWEEP_CORNERS, measured)],
        transistor_paths=paths(transistor.record for transistor in measured),
        transistor_runs=runs(transistor.record for transistor in measured), transistor_table=table(header, rows),
        transistor_fits=table(["corner", "null code", "residual (dBm)", "misfit (uV)"], fits))


def model_fills(inputs, template):
    names = [corner.name for corner in inputs.corners]
    order = []
    for corner in names:
        order += [name for name in inputs.fits[corner][1] if name not in order]
    fit_table = table(["figure", *names],
                      [[name, *(f"{inputs.fits[corner][1][name]:.6g}" if name in inputs.fits[corner][1] else ""
                                for corner in names)] for name in order])

    samples = []
    for corner in SWEEP_CORNERS:
        record, rows = inputs.samples[corner]
        codes = "transistor_code" in record.columns
        samples.append(template.fill("samples_corner", corner=corner, provenance=provenance(record), table=table(
            ["sample", "model code", "clipped", "model IIP2 (dBm)", *["transistor code"] * codes,
             "transistor IIP2 (dBm)", "difference (dB)"],
            [[sample.sample, signed(sample.code), "yes" if sample.clipped else "no", f"{sample.model_dbm:+.2f}",
              *[signed(sample.transistor_code)] * codes, f"{sample.transistor_dbm:+.2f}",
              f"{sample.difference_db:+.2f}"] for sample in rows])))

    lever = next((reason for key, reason in inputs.pending if key == MODEL_PENDING), None)
    model_not_held = template.fill("model_not_held", pending=PENDING, key=MODEL_PENDING,
                                   reason=(lever or "").rstrip("."))
    blocker, points = inputs.blocker
    return dict(
        fit_records=[f"- {corner}: {provenance(inputs.fits[corner][0])}" for corner in names], fit_table=fit_table,
        model_not_held=model_not_held if lever is not None else "", samples="\n\n".join(samples),
        samples_paths=paths(inputs.samples[corner][0] for corner in SWEEP_CORNERS),
        samples_runs=runs(inputs.samples[corner][0] for corner in SWEEP_CORNERS),
        blocker_corner=BLOCKER_CORNER, blocker_record=provenance(blocker), blocker_path=blocker.path,
        blocker_runs=runs([blocker]),
        blocker_table=table(["blocker power per tone (dBm)", "code", "IIP2 (dBm)", "IIP3 (dBm)"],
                            [[f"{prf:.1f}", signed(code), f"{iip2:+.2f}", f"{iip3:+.2f}"]
                             for (code, prf), (iip2, iip3) in points.items()]))


def render(inputs, template=None):
    """The datasheet's text, and the verdict on each limits row."""
    template = template or Template()
    verdicts = [judge(row, inputs.values[row.name], pending_row(inputs.pending, row)) for row in inputs.rows]

    # Every fragment is filled on every build, so that a mismatch shows whichever way the inputs fall
    frame = template.fill("frame", note=REGISTER_NOTE, frame=inputs.frame or "")
    frame_missing = template.fill("frame_missing", note=REGISTER_NOTE)
    others = [f"- {key}: {reason}" for key, reason in inputs.pending
              if not any(covers(key, row.name) for row in inputs.rows)]
    open_items = template.fill("open_items", pending=PENDING, items=others)
    no_open_items = template.fill("no_open_items", pending=PENDING)
    text = template.fill(
        "datasheet", limits=LIMITS, frame=frame_missing if inputs.frame is None else frame,
        register_ports=REGISTER_PORTS, open_items=open_items if others else no_open_items,
        corners=table(["corner", "process", "supply (V)", "temperature (C)", "passives"],
                      [[corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", corner.passives]
                       for corner in inputs.corners]),
        register_pins=table(["pin", "direction", "description"], [cells for _, cells in inputs.register.rows]),
        **results_fills(inputs, template, verdicts), **code_fills(inputs, template),
        **model_fills(inputs, template))

    # An optional block left empty leaves a run of blank lines, which is folded into one
    return re.sub(r"\n{3,}", "\n\n", text) + "\n", verdicts


# PLOTS

def plots(inputs, verdicts, folder):
    try:
        import matplotlib
        matplotlib.use("Agg")
    except ImportError:
        raise MeasureError("matplotlib is not installed (make setup installs it)") from None
    folder.mkdir(parents=True, exist_ok=True)
    with matplotlib.rc_context({"font.size": 9}):
        draw(inputs, verdicts, folder)


def draw(inputs, verdicts, folder):
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator
    names = [corner.name for corner in inputs.corners]
    by_name = {verdict.row.name: verdict for verdict in verdicts}
    trimmed = by_name.get("iip2_trimmed")

    def save(figure, name, top=1.0):
        figure.tight_layout(rect=(0, 0, 1, top))
        figure.savefig(folder / name, dpi=PLOT_DPI, metadata={"Software": None})

    # Gain and IIP3 over the corners
    figure = Figure(figsize=PLOT_SIZE)
    for axes, name, label in zip(figure.subplots(1, 2), ("gain_corners", "iip3"), ("gain (dB)", "IIP3 (dBm)")):
        if name not in by_name:
            raise MeasureError(f"the corner plot needs row {name}, which {LIMITS} does not hold")
        row = by_name[name].row
        worst = worst_per_corner(row, inputs.values[name])
        absent = [corner for corner in row.corners if corner not in worst]
        if absent:
            raise MeasureError(f"the corner plot needs {name} at {', '.join(absent)}, which {SNAPSHOT} lacks")
        shown = [corner for corner in names if corner in worst]
        axes.bar(shown, [worst[corner] for corner in shown], color="tab:blue", width=0.5)
        bound = row.minimum if row.minimum is not None else row.maximum
        axes.axhline(bound, color="tab:red", linestyle="--", label=f"limit {limit_text(row)}")
        axes.set_ylabel(label)
        axes.set_title(f"{name}, {SOURCES[row.bench]}")
        if bound < 0:
            axes.set_ylim(min(bound, *worst.values()) - 4, 0)
            axes.legend(loc="lower right")
        else:
            axes.set_ylim(0, 1.3 * max(bound, *worst.values()))
            axes.legend(loc="upper right")
    save(figure, "gain_iip3_corners.png")

    # IIP2 against code
    figure = Figure(figsize=PLOT_SIZE)
    axes = figure.subplots()
    for index, corner in enumerate(SWEEP_CORNERS):
        sweep, transistor = inputs.codes[corner][1], inputs.code_runs[corner]
        colour = f"C{index}"
        axes.plot(list(sweep), [value[0] for value in sweep.values()], color=colour, marker=".", markersize=4,
                  label=f"model, {corner}")
        axes.plot(list(transistor.points), [iip2 for iip2, _ in transistor.points.values()], color=colour,
                  marker="o", linestyle="none", zorder=3, label=f"transistors, {corner}")
        axes.plot(CODES, [transistor.iip2(transistor.fit.at(code)) for code in CODES], color=colour,
                  linestyle="--", label=f"transistors' fitted line, {corner}")
    if trimmed:
        axes.axhline(trimmed.row.minimum, color="tab:red", linestyle="--", label=f"limit {limit_text(trimmed.row)}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("IIP2 (dBm)")
    axes.set_xlim(CODES[0] - 1, CODES[-1] + 1)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "iip2_code.png")

    # Trimmed IIP2 over the samples
    figure = Figure(figsize=PLOT_SIZE)
    shown = [value for corner in SWEEP_CORNERS for sample in inputs.samples[corner][1]
             for value in (sample.model_dbm, sample.transistor_dbm)]
    if trimmed:
        shown.append(trimmed.row.minimum)
    for axes, corner in zip(figure.subplots(1, len(SWEEP_CORNERS), sharey=True), SWEEP_CORNERS):
        samples = inputs.samples[corner][1]
        positions = [sample.sample for sample in samples]
        axes.bar([position - 0.2 for position in positions], [sample.model_dbm for sample in samples],
                 width=0.4, label="model")
        axes.bar([position + 0.2 for position in positions], [sample.transistor_dbm for sample in samples],
                 width=0.4, label="transistors")
        if trimmed:
            axes.axhline(trimmed.row.minimum, color="tab:red", linestyle="--", label="limit")
        axes.xaxis.set_major_locator(MaxNLocator(nbins=10, integer=True, steps=[1, 2, 5, 10]))
        axes.set_xlim(min(positions) - 0.6, max(positions) + 0.6)
        axes.set_xlabel("mismatch sample")
        axes.set_title(corner)
    figure.axes[0].set_ylim(5 * math.floor(min(shown) / 5) - 5, 5 * math.ceil(max(shown) / 5) + 5)
    figure.axes[0].set_ylabel("trimmed IIP2 (dBm)")
    figure.legend(*figure.axes[0].get_legend_handles_labels(), loc="upper center", ncol=3)
    save(figure, "iip2_samples.png", top=0.92)

    # IIP2 against blocker power
    figure = Figure(figsize=PLOT_SIZE)
    axes = figure.subplots()
    points = inputs.blocker[1]
    for code in sorted({code for code, _ in points}):
        chosen = [(prf, value[0]) for (each, prf), value in points.items() if each == code]
        axes.plot([prf for prf, _ in chosen], [iip2 for _, iip2 in chosen], marker="o", label=f"code {signed(code)}")
    axes.set_xlabel("blocker power per tone (dBm)")
    axes.set_ylabel("IIP2 (dBm)")
    axes.set_title(f"model, {BLOCKER_CORNER}")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "iip2_blocker.png")


# BUILD AND CHECK

def build(root, out=None):
    """Read every input, then write the datasheet and its plots under out (default root)."""
    root = Path(root)
    out = Path(out) if out is not None else root
    inputs = read_inputs(root)
    text, verdicts = render(inputs)
    plots(inputs, verdicts, out / PLOTS)
    (out / DATASHEET).parent.mkdir(parents=True, exist_ok=True)
    (out / DATASHEET).write_text(text)
    return text


def check(root):
    """Differences between a fresh build and the committed datasheet, as unified diff lines."""
    root = Path(root)
    committed = read_text(root, DATASHEET, "datasheet")
    with tempfile.TemporaryDirectory(prefix="ktm_datasheet_") as scratch:
        fresh = build(root, scratch)
    return list(difflib.unified_diff(committed.splitlines(), fresh.splitlines(),
                                     f"committed {DATASHEET}", "rebuilt", lineterm=""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.datasheet", description=HELP)
    parser.add_argument("--root", default=".", help="folder that holds the inputs (default: the project)")
    parser.add_argument("--out", help="folder under which doc/datasheet.md and doc/plots/ are written "
                        "(default: the root)")
    parser.add_argument("--check", action="store_true", help="rebuild aside and compare with the committed datasheet")
    args = parser.parse_args(argv)
    try:
        if args.check:
            differences = check(args.root)
            if differences:
                print("\n".join(differences))
                print(f"ktm.datasheet: {DATASHEET} differs from its rebuild; run make datasheet and commit it",
                      file=sys.stderr)
                return 1
            print(f"ktm.datasheet: {DATASHEET} equals its rebuild", file=sys.stderr)
            return 0
        build(args.root, args.out)
    except (MeasureError, OSError) as error:
        print(f"ktm.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"ktm.datasheet: wrote {DATASHEET} and {PLOTS}/", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
