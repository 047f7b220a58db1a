import csv
import fnmatch
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError
from ktm import intercept
from ktm import trimfit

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

SNAPSHOT_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("schematic", "configured", "layout")
CODES_COLUMNS = ("code", "iip2_dbm", "im2_phase_deg")
SAMPLES_COLUMNS = ("sample", "code", "code_clipped", "iip2_trimmed_dbm", "transistor_iip2_trimmed_dbm",
                   "difference_db")
SAMPLES_WITH_CODES = ("sample", "code", "code_clipped", "iip2_trimmed_dbm", "transistor_code",
                      "transistor_iip2_trimmed_dbm", "difference_db")
# model_note is empty, or says why the model's trim of that sample gave no figure (its cells then empty)
SAMPLES_WITH_NOTES = SAMPLES_WITH_CODES + ("model_note",)
BLOCKER_COLUMNS = ("prf_dbm", "code", "iip2_dbm", "iip3_dbm")
CODE_RUNS_COLUMNS = ("code", "iip2_dbm", "iip3_dbm", "im2_re_uv", "im2_im_uv", "fund_db", "power_in_dbm")
FIT_COLUMNS = ("name", "value")
REGISTER_COLUMNS = ("port", "direction", "description")

CODES = tuple(range(trimfit.CODE_MIN, trimfit.CODE_MAX + 1))
SWEEP_CORNERS = ("tt", "slow")
BLOCKER_CORNER = "tt"
FIT_REQUIRED = ("gain_err_db", "gain_db", "transistor_gain_db")
DIFFERENCE_TOLERANCE = 0.015  # dB, three figures each rounded to 0.01 dB
IIP2_TOLERANCE = 0.01  # dB, between a run's IIP2 and that of its rounded IM2 phasor

COMMIT = re.compile(r"\b(?:at|commit) ([0-9a-f]{7,40})\b")
WRITER = re.compile(r"\bmake [A-Za-z][\w.-]*|\bpython3 -m ktm\.\w+")
ORIGINS = {"model": (r"\bmodel\b", "the model"), "transistor": (r"\btransistors?\b", "transistors")}
INTEGER = re.compile(r"[+-]?\d+")
WHERE = re.compile(r"(\S+)(?: sample (\d+))?")


# CORNERS, ROWS AND VALUES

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


# RECORDS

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


def read_record(root, path, columns, what, *alternatives):
    """Leading comment lines, then a CSV header with exactly these columns (or an alternative), then rows."""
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
    if header not in (columns, *alternatives):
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


# LIMITS, PENDING LIST AND SNAPSHOT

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


# MODEL AND TRANSISTOR RECORDS

def named_record(root, path, columns, origin, *alternatives):
    """A record whose comment lines name the command that wrote it, its run's commit and its origin."""
    what = f"{origin} record"
    record = read_record(root, path, columns, what, *alternatives)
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
    """One sample's trim; a sample whose model trim gave no figure has None for code, clipped, model_dbm
    and difference_db, and its note says why."""
    sample: int
    code: int | None
    clipped: bool | None
    model_dbm: float | None
    transistor_code: int | None
    transistor_dbm: float
    difference_db: float | None
    note: str = ""


def read_samples(root, corner):
    record = named_record(root, RECORDS / f"model_samples_{corner}.csv", SAMPLES_COLUMNS, "model",
                          SAMPLES_WITH_CODES, SAMPLES_WITH_NOTES)
    samples = {}
    for number, row in record.rows:
        cells = dict(zip(record.columns, row))
        sample = integer(record, number, cells["sample"], "sample")
        if sample < 1 or sample in samples:
            record.fail(number, f"sample {sample} is repeated or below 1")
        transistor = real(record, number, cells["transistor_iip2_trimmed_dbm"], "transistor_iip2_trimmed_dbm")
        transistor_code = trim_code(record, number, cells["transistor_code"]) if "transistor_code" in cells else None
        note = cells.get("model_note", "")
        model_cells = [cells[name] for name in ("code", "code_clipped", "iip2_trimmed_dbm", "difference_db")]
        if note:
            if any(model_cells):
                record.fail(number, f"model_note {note!r} says the model gave no figure, but the row holds one")
            samples[sample] = Sample(sample, None, None, None, transistor_code, transistor, None, note)
            continue
        code = trim_code(record, number, cells["code"])
        clipped = integer(record, number, cells["code_clipped"], "code_clipped")
        if clipped not in (0, 1):
            record.fail(number, f"code_clipped is {clipped}, not 0 or 1")
        if clipped and code not in (CODES[0], CODES[-1]):
            record.fail(number, f"code {code} is marked clipped but lies inside the range")
        model = real(record, number, cells["iip2_trimmed_dbm"], "iip2_trimmed_dbm")
        difference = real(record, number, cells["difference_db"], "difference_db")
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


# REGISTER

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


# ALL INPUTS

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
