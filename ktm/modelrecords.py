import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ktm import MeasureError
from ktm import trimfit
from ktm.model import Simulator, compile_model, fit, model_twotone
from ktm.records import core_name, write_csv
from ktm.trim import LIMITS, NgspiceRunner, child_cpu_seconds, corner_table, standalone

HELP = """\
Records of the Verilog-A model, made outside CI. Each fits the model from block runs at one corner
(as the model bench does, without its transistor gain run) and then runs the model's two-tone bench
(benches/model/twotone.sp).
  codes:   the IIP2 at every code -32..+31, no mismatch
  samples: the trim of each mismatch sample 1..N, beside the transistor trim of doc/samples_CORNER.md
  blocker: the trim at no mismatch, then IIP2 and IIP3 at that code for tones of -40 to -20 dBm
Each writes a CSV whose first lines name the command, the core and the run, and say that the figures
come from the model."""

SAMPLE_ROW = re.compile(r"^\|\s*(\d+)\s*\|\s*([+-]?\d+)\s*\|\s*(yes|no)\s*\|\s*([+-][\d.]+)\s*\|\s*([+-][\d.]+)\s*\|")
BLOCKER_POWERS = tuple(range(-40, -19, 2))  # dBm per tone


class Part:
    """A model fitted at one corner and sample, with its netlist and compiled module."""

    def __init__(self, root, corner, sample, core, workdir, environ):
        setup = standalone(environ, root, corner, sample, workdir, LIMITS, core)
        self.osdi = compile_model(root, setup.workdir)
        # With --jobs above 1 the CPU time printed for each run counts every ngspice that ended
        # meanwhile, since children's time is taken for the whole process. The record's total is right.
        self.sim = Simulator(root, setup.header, setup.netlist, setup.workdir,
                             NgspiceRunner(setup.environ, "ktm.modelrecords"))
        temperature = float(corner_table(root, corner, LIMITS)["temp"])
        self.fitted = fit(self.sim, root, corner, temperature, self.osdi)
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


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.modelrecords", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=("codes", "samples", "blocker"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=0, help="samples 1..N (record samples)")
    parser.add_argument("--core", metavar="NETLIST", help="ktm_core netlist (default: the schematic)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", required=True, metavar="CSV")
    parser.add_argument("--run", default="", help="words naming the run, such as the commit")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if args.record == "samples" and args.samples < 1:
        parser.error("samples needs --samples N of 1 or more")
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()
    folder = root / "build" / "modelrecords" / f"{args.record}_{args.corner}"
    command = "python3 -m ktm.modelrecords " + " ".join(argv if argv is not None else sys.argv[1:])
    start, before = time.monotonic(), child_cpu_seconds()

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
        f"Generated by {command}; figures from the Verilog-A model, not from transistors",
        f"Model fitted at corner {args.corner} on {core_name(args.core)}{', ' + args.run if args.run else ''}",
        f"{child_cpu_seconds() - before:.0f} s of CPU and {time.monotonic() - start:.0f} s of wall time "
        f"with {args.jobs} at a time",
    ]
    if args.record == "samples":
        comments.append(f"transistor figures from {table.relative_to(root)}, trim runs on {core_name(args.core)}")
    write_csv(args.out, comments, header, rows)
    print(f"ktm.modelrecords: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
