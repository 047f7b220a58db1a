import argparse
import cmath
import difflib
import math
import re
import string
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError
from ktm.datasheetinputs import (BLOCKER_CORNER, CODES, LIMITS, PENDING, REGISTER_NOTE, REGISTER_PORTS,
                                 SNAPSHOT, SWEEP_CORNERS, Row, covers, pending_row, read_inputs, read_text)

HELP = """\
Writes doc/datasheet.md and its plots in doc/plots/ from committed inputs only: the locked limits,
signoff/pending, the snapshot of signoff's values, the model records and the transistor runs against
code in doc/records/, the trim register's pin table and, once the register exists, its note. The text
is that of ktm/datasheet_template.md, whose placeholders must match the generated tables and lists
exactly. A missing or garbled input stops it with an error before anything is written. --check
builds the datasheet in a scratch folder and compares it with the committed doc/datasheet.md."""

DATASHEET = Path("doc/datasheet.md")
TEMPLATE = Path(__file__).with_name("datasheet_template.md")
PLOTS = Path("doc/plots")

MODEL_PENDING = "model_trim_lever"  # while pending, the model's IIP2 records do not hold for the product
RUN = re.compile(r"(?:\b(?:at|on) )?\bcommit [0-9a-f]{7,40}\b(?: with uncommitted changes)?"
                 r"|\bat [0-9a-f]{7,40}\b(?: with uncommitted changes)?")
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


def model_cells(sample):
    """Model code, clipped, model IIP2 and difference of one sample's row; a trim with no figure names why."""
    if sample.model_dbm is None:
        return ["none", "", f"no figure: {sample.note}", ""]
    return [signed(sample.code), "yes" if sample.clipped else "no", f"{sample.model_dbm:+.2f}",
            f"{sample.difference_db:+.2f}"]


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
            [[sample.sample, *model_cells(sample)[:3], *[signed(sample.transistor_code)] * codes,
              f"{sample.transistor_dbm:+.2f}", model_cells(sample)[3]] for sample in rows])))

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
    unknown = sorted({row.bench for row in inputs.rows} - set(SOURCES))
    if unknown:
        raise MeasureError(f"bench {unknown[0]} has no source in ktm.datasheet, so its figures cannot be labelled")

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
             for value in (sample.model_dbm, sample.transistor_dbm) if value is not None]
    if trimmed:
        shown.append(trimmed.row.minimum)
    for axes, corner in zip(figure.subplots(1, len(SWEEP_CORNERS), sharey=True), SWEEP_CORNERS):
        samples = inputs.samples[corner][1]
        positions = [sample.sample for sample in samples]
        # A sample whose model trim gave no figure has no model bar; the table says why.
        modelled = [sample for sample in samples if sample.model_dbm is not None]
        axes.bar([sample.sample - 0.2 for sample in modelled], [sample.model_dbm for sample in modelled],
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
