import argparse
import os
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError
from ktm.records import read_figure
from ktm.trim import LIMITS, DeckTemplate, child_cpu_seconds, corner_table, setting

HELP = """\
Runs the trim of mismatch samples 1 to N at one corner, JOBS samples side by side, each in its own
folder under build/samples/CORNER/sample_N with a single-threaded ngspice, and writes the table of
codes and IIP2 to doc/samples_CORNER.md. A sample that clips or misses the limit stays in the table;
one that fails to simulate is listed as failed, and the command then exits with status 1 after the
table is written."""

LIMIT_DBM = 50.0
FIGURES = ("code", "code_clipped", "iip2_untrimmed_dbm", "iip2_trimmed_dbm", "residual_dbm")


@dataclass(frozen=True)
class Sample:
    seed: int
    code: int | None = None
    clipped: bool = False
    untrimmed_dbm: float | None = None
    trimmed_dbm: float | None = None
    residual_dbm: float | None = None
    failure: str | None = None

    @property
    def verdict(self):
        if self.failure:
            return "failed"
        if self.trimmed_dbm < LIMIT_DBM:
            return "clipped, missed" if self.clipped else "missed"
        return "clipped" if self.clipped else "met"


def parse_record(seed, text, source):
    """A sample from the figures that ktm.trim printed."""
    values = {name: read_figure(text, name, source) for name in FIGURES}
    for name in ("code", "code_clipped"):
        if values[name] != int(values[name]):
            raise MeasureError(f"{source} prints {name} = {values[name]}, not an integer")
    if values["code_clipped"] not in (0, 1):
        raise MeasureError(f"{source} prints code_clipped = {values['code_clipped']:g}, not 0 or 1")
    if not -32 <= values["code"] <= 31:
        raise MeasureError(f"{source} prints code = {values['code']:g}, outside -32..+31")
    return Sample(seed=seed, code=int(values["code"]), clipped=bool(values["code_clipped"]),
                  untrimmed_dbm=values["iip2_untrimmed_dbm"], trimmed_dbm=values["iip2_trimmed_dbm"],
                  residual_dbm=values["residual_dbm"])


# TABLE

def source_text(core):
    if core is None:
        return "the schematic"
    return f"the reduced extraction of the drawn core ({core}) with ktm_bias from its schematic"


def table(corner, samples, cpu_seconds, wall_seconds, jobs, command, provenance, core=None):
    samples = sorted(samples, key=lambda sample: sample.seed)
    done = [sample for sample in samples if not sample.failure]
    lines = [
        f"# Trim over mismatch samples at {corner}",
        "",
        f"These figures come from {source_text(core)}, one `ktm.trim` run a mismatch sample at corner",
        f"{corner}, with the sample number as the seed. They were written by `{command}` {provenance}.",
        f"The run took {cpu_seconds:.0f} s of CPU time and {wall_seconds:.0f} s of wall time, "
        f"with at most {jobs} at a time.",
        "",
        "| seed | code | clipped | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for sample in samples:
        if sample.failure:
            lines.append(f"| {sample.seed} | | | | | | failed: {sample.failure.replace('|', '/')} |")
            continue
        lines.append(
            f"| {sample.seed} | {sample.code:+d} | {'yes' if sample.clipped else 'no'} "
            f"| {sample.untrimmed_dbm:+.2f} | {sample.trimmed_dbm:+.2f} | {sample.residual_dbm:+.2f} | {sample.verdict} |")

    lines.append("")
    met = sum(sample.verdict == "met" for sample in done)
    lines.append(f"Of {len(samples)} samples, {met} met the +{LIMIT_DBM:.0f} dBm limit without clipping, "
                 f"{sum(sample.clipped for sample in done)} clipped, "
                 f"{sum(sample.trimmed_dbm < LIMIT_DBM for sample in done)} missed the limit and "
                 f"{len(samples) - len(done)} failed to simulate.")
    if done:
        trimmed = [sample.trimmed_dbm for sample in done]
        lines.append(f"The trimmed IIP2 ranges from {min(trimmed):+.2f} to {max(trimmed):+.2f} dBm.")
    return "\n".join(lines) + "\n"


# RUNS

def run_sample(seed, corner, config, deck, folder, python, core=None, settings=()):
    folder.mkdir(parents=True, exist_ok=True)
    command = [python, "-m", "ktm.trim", "--deck", deck, "--corner", corner, "--config", config,
               "--sample", str(seed), "--out", str(folder / "run")]
    command += ["--core", core] if core is not None else []
    for name, value in settings:
        command += ["--set", f"{name}={value}"]
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    with (folder / "figures.txt").open("w") as out, (folder / "trim.log").open("w") as log:
        status = subprocess.run(command, stdout=out, stderr=log, env=environ).returncode
    if status != 0:
        lines = (folder / "trim.log").read_text(errors="replace").strip().splitlines()
        reason = lines[-1] if lines else f"ktm.trim exited with status {status}"
        return Sample(seed=seed, failure=reason)
    try:
        return parse_record(seed, (folder / "figures.txt").read_text(errors="replace"), str(folder / "figures.txt"))
    except MeasureError as error:
        return Sample(seed=seed, failure=str(error))


def provenance(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"on commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.samples", description=HELP)
    parser.add_argument("--deck", default="benches/twotone.sp")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--config", default=str(LIMITS), metavar="TOML", help="passed on to ktm.trim")
    parser.add_argument("--samples", type=int, required=True, help="samples 1 to N")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", metavar="MD", help="table (default doc/samples_CORNER.md)")
    parser.add_argument("--work", metavar="DIR", help="run folders (default build/samples/CORNER)")
    parser.add_argument("--core", metavar="NETLIST", help="ktm_core netlist, passed on to ktm.trim")
    parser.add_argument("--set", dest="settings", action="append", default=[], metavar="NAME=VALUE", type=setting,
                        help="passed on to ktm.trim, such as ckx=1 for the crossed coupling")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    root = Path.cwd().resolve()
    out = root / (args.out or f"doc/samples_{args.corner}.md")
    work = root / (args.work or f"build/samples/{args.corner}")
    command = shlex.join(["python3", "-m", "ktm.samples", *(argv if argv is not None else sys.argv[1:])])

    # A bad corner or deck stops here, before an earlier table is overwritten
    try:
        corner_table(root, args.corner, args.config)
        DeckTemplate(root / args.deck, args.settings)
        if args.core is not None and not (root / args.core).is_file():
            raise MeasureError(f"{args.core} does not exist; make extracted writes the drawn core's netlist")
    except MeasureError as error:
        print(f"ktm.samples: {error}", file=sys.stderr)
        return 1

    start, before = time.monotonic(), child_cpu_seconds()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        samples = list(pool.map(
            lambda seed: run_sample(seed, args.corner, args.config, args.deck, work / f"sample_{seed}",
                                    sys.executable, args.core, args.settings),
            range(1, args.samples + 1)))
    wall, cpu = time.monotonic() - start, child_cpu_seconds() - before

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table(args.corner, samples, cpu, wall, args.jobs, command, provenance(root), args.core))
    print(f"ktm.samples: wrote {out.relative_to(root)}, {cpu:.0f} s CPU, {wall:.0f} s wall", file=sys.stderr)
    failed = [sample for sample in samples if sample.failure]
    for sample in failed:
        print(f"ktm.samples: sample {sample.seed} failed: {sample.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
