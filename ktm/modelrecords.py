import argparse
import os
import re
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError
from ktm import trimfit
from ktm.model import Simulator, compile_model, fit, model_twotone
from ktm.records import core_name, read_figure, write_csv
from ktm.samples import LIMIT_DBM
from ktm.trim import LIMITS, child_cpu_seconds, corner_table, standalone

HELP = """\
Records of the Verilog-A model, made outside CI. Each fits the model from block runs at one corner
(as the model bench does, without its transistor gain run) and then runs the model's two-tone bench
(benches/model/twotone.sp).
  codes:   the IIP2 at every code -32..+31, no mismatch
  samples: the trim of each mismatch sample 1..N, beside the transistor trim of doc/samples_CORNER.md
  blocker: the trim at no mismatch, then IIP2 and IIP3 at that code for tones of -40 to -20 dBm
  yield:   the trim of each mismatch sample 1..N, the share at +50 dBm or more, the share clipped and
           the code histogram, then the transistor trims of the three worst samples (ktm.trim on the
           same core) beside the model's, unless --no-transistor is given
Each writes a CSV whose first lines name the command, the core and the run, and say that the figures
come from the model. The yield record's summary and histogram are comment lines of name = value, which
repeat what its rows give, and its summary is printed as the same lines."""

SAMPLE_ROW = re.compile(r"^\|\s*(\d+)\s*\|\s*([+-]?\d+)\s*\|\s*(yes|no)\s*\|\s*([+-][\d.]+)\s*\|\s*([+-][\d.]+)\s*\|")
BLOCKER_POWERS = tuple(range(-40, -19, 2))  # dBm per tone
TRIM_DECK = Path("benches/twotone.sp")
WORST = 3
YIELD_COLUMNS = ["sample", "code", "code_clipped", "iip2_trimmed_dbm", "meets_limit", "worst_rank",
                 "transistor_code", "transistor_code_clipped", "transistor_iip2_trimmed_dbm", "model_note",
                 "transistor_note"]


# RUNS

def wait_cpu(process):
    """Exit status of one child and the CPU seconds of it and its own children alone."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


class TimedRunner:
    """ngspice in one run folder. Each run's CPU is taken from its own exit, so that runs side by side
    keep their time apart, and the part's total is kept."""

    def __init__(self, environ, label):
        self.environ = dict(environ)
        self.label = label
        self.cpu = 0.0
        self.lock = threading.Lock()

    def __call__(self, folder):
        log = folder / "ngspice.log"
        start = time.monotonic()
        with log.open("w") as handle:
            try:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.environ,
                                           stdout=handle, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise MeasureError("ngspice is not on the PATH") from None
            status, cpu = wait_cpu(process)
        with self.lock:
            self.cpu += cpu
        print(f"{self.label}: {folder.name} took {cpu:.1f} s CPU, {time.monotonic() - start:.1f} s wall",
              file=sys.stderr)
        return status, log.read_text(errors="replace")


def run_all(function, items, jobs):
    """function over items, jobs at a time, in the items' order.

    The first failure cancels the runs not yet started, so a long record ends soon after it.
    """
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(function, item) for item in items]
        try:
            for future in as_completed(futures):
                future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        return [future.result() for future in futures]


class Part:
    """A model fitted at one corner and sample, with its netlist and compiled module."""

    def __init__(self, root, corner, sample, core, workdir, environ, switch_law="charge", quad=None):
        setup = standalone(environ, root, corner, sample, workdir, LIMITS, core)
        self.osdi = compile_model(root, setup.workdir)
        self.runner = TimedRunner(setup.environ, "ktm.modelrecords" + (f" sample {sample}" if sample else ""))
        self.sim = Simulator(root, setup.header, setup.netlist, setup.workdir, self.runner)
        temperature = float(corner_table(root, corner, LIMITS)["temp"])
        self.fitted = fit(self.sim, root, corner, temperature, self.osdi, switch_law)
        self.fitted.model.quad.update(quad or {})
        self.netlist = setup.workdir / "model.spice"
        self.netlist.write_text(self.fitted.model.netlist())

    def twotone(self, code, name, values=None):
        return model_twotone(self.sim, self.netlist, self.osdi, code, name, values)

    def trim(self):
        def measure(code):
            return self.twotone(code, f"trim_{code:+d}").im2

        search = trimfit.search(measure)
        confirm = self.twotone(search.choice.code, f"trim_{search.choice.code:+d}")
        return search.choice, confirm

    @property
    def cpu(self):
        return self.runner.cpu


def transistor_samples(root, corner):
    """seed -> (code, trimmed IIP2) from the transistor sample table of that corner."""
    path = root / "doc" / f"samples_{corner}.md"
    if not path.is_file():
        raise MeasureError(f"{path} does not exist, so the samples have no transistor figures beside them")
    rows = {}
    for line in path.read_text().splitlines():
        match = SAMPLE_ROW.match(line)
        if match:
            rows[int(match.group(1))] = (int(match.group(2)), float(match.group(5)))
    if not rows:
        raise MeasureError(f"{path} holds no sample rows")
    return rows, path


# YIELD

@dataclass(frozen=True)
class Trimmed:
    """The model's trim of one sample. A sample whose model has no null has None for its figures."""
    sample: int
    code: int | None
    clipped: bool | None
    iip2_dbm: float | None
    cpu: float
    note: str = ""

    @property
    def meets(self):
        return self.iip2_dbm is not None and self.iip2_dbm >= LIMIT_DBM


@dataclass(frozen=True)
class TransistorTrim:
    sample: int
    code: int
    clipped: bool
    iip2_dbm: float
    cpu: float
    wall: float
    folder: Path


@dataclass(frozen=True)
class Summary:
    samples: int
    met: int
    clipped: int
    no_null: int
    histogram: dict  # code -> samples, occupied codes only
    worst: tuple  # sample numbers, worst first

    def lines(self):
        histogram = ",".join(f"{code:+d}:{count}" for code, count in self.histogram.items())
        return [
            f"samples = {self.samples}",
            f"met_count = {self.met}",
            f"yield_share = {self.met / self.samples:.4f}",
            f"clipped_count = {self.clipped}",
            f"clipped_share = {self.clipped / self.samples:.4f}",
            f"no_null_count = {self.no_null}",
            f"worst_samples = {','.join(str(sample) for sample in self.worst)}",
            f"code_histogram = {histogram or 'none'}",
        ]


def model_trim(root, corner, sample, core, folder, environ):
    try:
        part = Part(root, corner, sample, core, folder, environ)
        try:
            choice, confirm = part.trim()
        except trimfit.NoNullError as error:
            # The model of this sample has no null: the row says so, with no model figure.
            print(f"ktm.modelrecords: sample {sample}: {error}", file=sys.stderr)
            return Trimmed(sample, None, None, None, part.cpu, f"no null: {error}")
    except MeasureError as error:
        raise MeasureError(f"sample {sample}: {error}") from None
    return Trimmed(sample, choice.code, choice.clipped, confirm.iip2_dbm, part.cpu)


def summarize(results):
    """Shares over every sample, a sample without a null counting as missed and not clipped."""
    if not results:
        raise MeasureError("no samples to summarize")
    codes = Counter(result.code for result in results if result.code is not None)
    ranked = sorted(results, key=lambda result: (result.iip2_dbm is not None, result.iip2_dbm or 0.0, result.sample))
    return Summary(
        samples=len(results),
        met=sum(result.meets for result in results),
        clipped=sum(bool(result.clipped) for result in results),
        no_null=sum(result.iip2_dbm is None for result in results),
        histogram=dict(sorted(codes.items())),
        worst=tuple(result.sample for result in ranked[:WORST]),
    )


def transistor_trim(root, corner, sample, core, folder, environ):
    """ktm.trim's standalone trim of one sample, with its stdout and stderr kept in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "ktm.trim", "--deck", str(TRIM_DECK), "--corner", corner,
               "--sample", str(sample), "--out", str(folder / "run")]
    command += ["--core", core] if core is not None else []
    figures, log = folder / "figures.txt", folder / "trim.log"
    start = time.monotonic()
    with figures.open("w") as out, log.open("w") as err:
        process = subprocess.Popen(command, cwd=root, env=dict(environ, OMP_NUM_THREADS="1"), stdout=out, stderr=err)
        status, cpu = wait_cpu(process)
    wall = time.monotonic() - start
    print(f"ktm.modelrecords: transistor trim of sample {sample} took {cpu:.1f} s CPU, {wall:.1f} s wall",
          file=sys.stderr)
    if status != 0:
        lines = log.read_text(errors="replace").strip().splitlines()
        reason = lines[-1] if lines else "no message"
        raise MeasureError(f"transistor trim of sample {sample} exited with status {status} in {folder}: {reason}")

    text = figures.read_text(errors="replace")
    source = f"transistor trim of sample {sample} ({figures})"
    code, clipped = (read_figure(text, name, source) for name in ("code", "code_clipped"))
    if code != int(code) or clipped not in (0, 1):
        raise MeasureError(f"{source} prints code = {code:g} and code_clipped = {clipped:g}")
    code = trimfit.check_code(int(code))
    return TransistorTrim(sample, code, bool(clipped), read_figure(text, "iip2_trimmed_dbm", source), cpu, wall,
                          folder)


def yield_rows(results, summary, transistor, transistor_run):
    rank = {sample: index for index, sample in enumerate(summary.worst, start=1)}
    rows = []
    for result in results:
        row = [str(result.sample), "", "", "", str(int(result.meets)), str(rank.get(result.sample, ""))]
        if result.iip2_dbm is not None:
            row[1:4] = [str(result.code), str(int(result.clipped)), f"{result.iip2_dbm:.3f}"]
        trim = transistor.get(result.sample)
        if trim:
            row += [str(trim.code), str(int(trim.clipped)), f"{trim.iip2_dbm:.3f}"]
        else:
            row += ["", "", ""]
        note = "not run" if result.sample in rank and not transistor_run else ""
        rows.append(row + [result.note, note])
    return rows


def yield_record(args, root, folder, environ):
    """Rows, comment lines and printed lines of the yield record."""
    core = core_name(args.core)
    if not args.no_transistor and not (root / TRIM_DECK).is_file():
        raise MeasureError(f"{root / TRIM_DECK} does not exist, so the worst samples cannot be trimmed on transistors")

    # Model trims
    start = time.monotonic()
    results = run_all(lambda sample: model_trim(root, args.corner, sample, args.core, folder / f"sample_{sample}",
                                                environ),
                      range(1, args.samples + 1), args.jobs)
    model_wall = time.monotonic() - start
    summary = summarize(results)
    cpu = [result.cpu for result in results]
    comments = [
        f"Model part: {sum(cpu):.0f} s of CPU and {model_wall:.0f} s of wall time with {args.jobs} at a time, "
        f"{sum(cpu) / len(cpu):.1f} s of CPU a sample on average and {max(cpu):.1f} s at most",
    ]
    print(f"ktm.modelrecords: {comments[0]}", file=sys.stderr)

    # Transistor trims of the worst samples
    transistor = {}
    if args.no_transistor:
        comments.append(f"Transistor trims of the worst samples {', '.join(map(str, summary.worst))} were not run "
                        f"(--no-transistor), so their transistor columns are empty")
    else:
        trims = run_all(lambda sample: transistor_trim(root, args.corner, sample, args.core,
                                                       folder / f"transistor_sample_{sample}", environ),
                        summary.worst, min(args.jobs, len(summary.worst)))
        for trim in trims:
            transistor[trim.sample] = trim
            comments.append(f"Transistor trim of sample {trim.sample} (python3 -m ktm.trim --deck {TRIM_DECK} "
                            f"--corner {args.corner} --sample {trim.sample}) on {core}: {trim.cpu:.0f} s of CPU and "
                            f"{trim.wall:.0f} s of wall time")

    comments.append(f"Summary of the model's trims. A sample meets the limit at +{LIMIT_DBM:.0f} dBm or more, "
                    f"shares are of all samples, and a sample without a null neither meets nor is clipped")
    comments += summary.lines()
    printed = summary.lines() + [
        line for trim in transistor.values()
        for line in (f"transistor_code_{trim.sample} = {trim.code}",
                     f"transistor_iip2_trimmed_dbm_{trim.sample} = {trim.iip2_dbm:.3f}")]
    return YIELD_COLUMNS, yield_rows(results, summary, transistor, not args.no_transistor), comments, printed


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.modelrecords", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=("codes", "samples", "blocker", "yield"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=0, help="samples 1..N (records samples and yield)")
    parser.add_argument("--core", metavar="NETLIST", help="ktm_core netlist (default: the schematic)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", required=True, metavar="CSV")
    parser.add_argument("--run", default="", help="words naming the run, such as the commit")
    parser.add_argument("--no-transistor", action="store_true",
                        help="record yield without the transistor trims of its worst samples")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if args.record in ("samples", "yield") and args.samples < 1:
        parser.error(f"{args.record} needs --samples N of 1 or more")
    if args.no_transistor and args.record != "yield":
        parser.error("--no-transistor is for the yield record")
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()
    folder = root / "build" / "modelrecords" / f"{args.record}_{args.corner}"
    command = "python3 -m ktm.modelrecords " + " ".join(argv if argv is not None else sys.argv[1:])
    start, before = time.monotonic(), child_cpu_seconds()
    origin = "figures from the Verilog-A model, not from transistors"
    extra, printed = [], []

    try:
        corner_table(root, args.corner, LIMITS)
        if args.record == "codes":
            part = Part(root, args.corner, None, args.core, folder / "fit", environ)
            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(lambda code: (code, part.twotone(code, f"code_{code:+d}")),
                                        range(trimfit.CODE_MIN, trimfit.CODE_MAX + 1)))
            header = ["code", "iip2_dbm", "im2_phase_deg"]
            rows = [[str(code), f"{result.iip2_dbm:.3f}", f"{result.im2_phase_deg:.2f}"] for code, result in results]
        elif args.record == "samples":
            transistor, table = transistor_samples(root, args.corner)
            missing = [seed for seed in range(1, args.samples + 1) if seed not in transistor]
            if missing:
                raise MeasureError(f"{table} has no row for samples {missing}")

            def one(seed):
                part = Part(root, args.corner, seed, args.core, folder / f"sample_{seed}", environ)
                try:
                    choice, confirm = part.trim()
                except trimfit.NoNullError as error:
                    # The model of this sample has no null: the row says so, with no model figure.
                    print(f"ktm.modelrecords: sample {seed}: {error}", file=sys.stderr)
                    return seed, None, str(error)
                return seed, choice, confirm

            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(one, range(1, args.samples + 1)))
            header = ["sample", "code", "code_clipped", "iip2_trimmed_dbm", "transistor_code",
                      "transistor_iip2_trimmed_dbm", "difference_db", "model_note"]
            rows = []
            for seed, choice, confirm in results:
                code, figure = transistor[seed]
                if choice is None:
                    rows.append([str(seed), "", "", "", str(code), f"{figure:.2f}", "", f"no null: {confirm}"])
                    continue
                rows.append([str(seed), str(choice.code), str(int(choice.clipped)), f"{confirm.iip2_dbm:.3f}",
                             str(code), f"{figure:.2f}", f"{confirm.iip2_dbm - figure:.3f}", ""])
        elif args.record == "yield":
            header, rows, extra, printed = yield_record(args, root, folder, environ)
            if not args.no_transistor:
                origin = "figures from the Verilog-A model, but the transistor_* columns from transistor trims"
        else:
            part = Part(root, args.corner, None, args.core, folder / "fit", environ)
            choice, _ = part.trim()
            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(
                    lambda power: (power, part.twotone(choice.code, f"prf_{power}", {"prf": power})),
                    BLOCKER_POWERS))
            header = ["prf_dbm", "code", "iip2_dbm", "iip3_dbm"]
            rows = [[str(power), str(choice.code), f"{result.iip2_dbm:.3f}", f"{result.iip3_dbm:.3f}"]
                    for power, result in results]
    except (MeasureError, OSError, ValueError) as error:
        print(f"ktm.modelrecords: {error}", file=sys.stderr)
        return 1

    comments = [
        f"Generated by {command}; {origin}",
        f"Model fitted at corner {args.corner} on {core_name(args.core)}{', ' + args.run if args.run else ''}",
        f"{child_cpu_seconds() - before:.0f} s of CPU and {time.monotonic() - start:.0f} s of wall time "
        f"with {args.jobs} at a time",
    ]
    if args.record == "samples":
        comments.append(f"transistor figures from {table.relative_to(root)}, trim runs on {core_name(args.core)}")
    write_csv(args.out, comments + extra, header, rows)
    print(f"ktm.modelrecords: wrote {args.out}", file=sys.stderr)
    for line in printed:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
