import argparse
import cmath
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ktm import MeasureError
from ktm import model as modelfit
from ktm import quadalone
from ktm.records import core_name, write_csv
from ktm.trim import LIMITS, NgspiceRunner, child_cpu_seconds, corner_table, standalone

HELP = """\
Fits the drain term of the Verilog-A quad, i = drain_k3 w^3 + drain_k5 w^5 from IFP to IFN with
w = 1 V tanh(V(IFP, IFN) / 1 V), on the quad-alone bench (benches/quad_alone.sp) at one corner without
mismatch. The model is fitted first (ktm.model), then the transistor quad and the model quad run the
tone runs at codes -16 and +15 at two tone levels, the quad_leak currents and 3.16 times them. The
model's tone lever is close to linear in the two coefficients, so it runs with the term off and with
each coefficient alone at a trial value, and drain_k3 and drain_k5 follow by least squares on the
levers relative to the transistors'. The fit is then run at the solution and refined by the same
slopes, at most twice, while a lever misses by more than half its agreement (5 %). Prints drain_k3 and
drain_k5, the levers of
both quads at both levels and their differences, and writes them to --record."""

LEVELS = (1.0, 3.16)  # of the quad_leak tone currents
TRIALS = {"drain_k3": 2.5e-4, "drain_k5": 1e-4}  # A/V^3 and A/V^5, near the tt solution
AGREEMENT = quadalone.AGREEMENT["tone_lever"]
REFINEMENTS = 2


@dataclass(frozen=True)
class Setting:
    k3: float
    k5: float

    @property
    def label(self):
        return f"k3_{self.k3:.4g}_k5_{self.k5:.4g}"


def solve(base, slopes, targets):
    """(k3, k5) by least squares on base + k3 slopes[0] + k5 slopes[1] = targets, each level's complex
    equation taken relative to its target, so that both levels weigh alike."""
    rows, values = [], []
    for level, target in targets.items():
        if target == 0:
            raise MeasureError(f"the transistors' tone lever at level {level:g} is zero")
        scale = 1 / abs(target)
        for part in (lambda z: z.real, lambda z: z.imag):
            rows.append([part(slopes[0][level]) * scale, part(slopes[1][level]) * scale])
            values.append(part(target - base[level]) * scale)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix, tol=1e-12) < 2:
        raise MeasureError("the two coefficients move the tone levers alike, so they cannot be told apart")
    solution, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    return float(solution[0]), float(solution[1])


def errors(levers, targets):
    """|model / transistors - 1| of the tone lever at each level."""
    return {level: abs(levers[level] / targets[level] - 1) for level in targets}


class Fitter:
    def __init__(self, root, setup, corner, temperature, jobs, switch_law):
        self.root, self.jobs = root, jobs
        self.osdi = modelfit.compile_model(root, setup.workdir)
        runner = NgspiceRunner(setup.environ, "ktm.drainterm")
        fit_sim = modelfit.Simulator(root, setup.header, setup.netlist, setup.workdir / "fit", runner)
        fit_sim.workdir.mkdir(parents=True, exist_ok=True)
        self.fitted = modelfit.fit(fit_sim, root, corner, temperature, self.osdi, switch_law)
        self.bias = quadalone.bias_from_fit(fit_sim.workdir, self.fitted.model.load)
        self.leak = quadalone.leak_currents(root)
        self.simulators = {}
        for quad in quadalone.QUADS:
            self.simulators[quad] = modelfit.Simulator(root, setup.header, setup.netlist, setup.workdir / quad,
                                                       runner)
            self.simulators[quad].blocks = fit_sim.blocks
        self.workdir = setup.workdir

    def levers(self, quad, setting=None):
        """Tone lever at each level, level -> complex V per code."""
        extra = {}
        if quad == "model":
            quad_values = {"drain_k3": setting.k3, "drain_k5": setting.k5}
            netlist = self.workdir / f"quad_model_{setting.label}.spice"
            model = self.fitted.model
            saved = dict(model.quad)
            model.quad.update(quad_values)
            try:
                quadalone.quad_netlist(model, netlist)
            finally:
                model.quad.clear()
                model.quad.update(saved)
            extra = {"netlist": netlist, "osdi": self.osdi}
        runs = []
        for level in LEVELS:
            for code in quadalone.CODES:
                name = f"tone_{code:+d}_x{level:g}" + (f"_{setting.label}" if quad == "model" else "")
                values = quadalone.run_values(self.bias, self.leak, code, it=self.leak["it"] * level)
                runs.append((level, name, values))
        with ThreadPoolExecutor(self.jobs) as pool:
            jobs = [(level, pool.submit(self.simulators[quad].run, name, quadalone.DECK, values,
                                        records=(quadalone.RECORD, quadalone.LO_REVERSED_RECORD), **extra))
                    for level, name, values in runs]
            readings = {}
            for level, job in jobs:
                folder, _ = job.result()
                readings.setdefault(level, []).append(quadalone.read_run(folder))
        result = {}
        for level, pair in readings.items():
            low, high = sorted(pair, key=lambda reading: reading.code)
            result[level] = quadalone.tone_lever(low, high)
        return result


def fit_term(fitter):
    """The coefficients, the levers of both quads at the solution, and the settings run."""
    targets = fitter.levers("transistor")
    base = fitter.levers("model", Setting(0.0, 0.0))
    slopes = []
    for name, trial in TRIALS.items():
        setting = Setting(trial, 0.0) if name == "drain_k3" else Setting(0.0, trial)
        moved = fitter.levers("model", setting)
        slopes.append({level: (moved[level] - base[level]) / trial for level in LEVELS})
    settings = [Setting(0.0, 0.0)] + [Setting(TRIALS["drain_k3"], 0.0), Setting(0.0, TRIALS["drain_k5"])]

    k3, k5 = solve(base, slopes, targets)
    for attempt in range(REFINEMENTS + 1):
        setting = Setting(k3, k5)
        settings.append(setting)
        reached = fitter.levers("model", setting)
        if max(errors(reached, targets).values()) <= AGREEMENT / 2 or attempt == REFINEMENTS:
            break
        # Newton step with the trial slopes, from the point reached
        step3, step5 = solve(reached, slopes, targets)
        k3, k5 = k3 + step3, k5 + step5
    return setting, targets, reached, base, settings


def figures_of(result):
    setting, targets, reached, base, settings = result
    figures = [("drain_k3", setting.k3), ("drain_k5", setting.k5), ("settings_run", len(settings))]
    for level in LEVELS:
        tag = f"x{level:g}".replace(".", "p")
        for name, lever in (("transistor", targets[level]), ("model", reached[level]), ("law", base[level])):
            figures += [(f"{name}_tone_lever_{tag}_nv_per_code", abs(lever) * 1e9),
                        (f"{name}_tone_lever_{tag}_phase_deg", math.degrees(cmath.phase(lever)))]
        figures.append((f"tone_lever_{tag}_err", abs(reached[level] / targets[level] - 1)))
    return figures


def read_term(path):
    """drain_k3 and drain_k5 from a record that this command wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"drain term record {path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, value = line.partition(",")
        if name in ("drain_k3", "drain_k5"):
            try:
                values[name] = float(value)
            except ValueError:
                raise MeasureError(f"drain term record {path}: {name} = {value!r} is not a number") from None
    missing = {"drain_k3", "drain_k5"} - set(values)
    if missing:
        raise MeasureError(f"drain term record {path} lacks {', '.join(sorted(missing))}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"drain term record {path} holds a coefficient that is not finite")
    return values


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.drainterm", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", required=True, help="corner of the limits, run without mismatch")
    parser.add_argument("--core", metavar="NETLIST", help="ktm_core netlist, such as "
                        "build/extracted/ktm_core_reduced.spice")
    parser.add_argument("--out", metavar="DIR", help="run folder (default build/drainterm/CORNER)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side (default 4)")
    parser.add_argument("--switch-law", choices=modelfit.SWITCH_LAWS, default="charge")
    parser.add_argument("--record", metavar="CSV", help="also write the figures to this CSV, named as a record")
    parser.add_argument("--run", default="", help="words naming the run in the record, such as the commit")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()
    start, before = time.monotonic(), child_cpu_seconds()
    try:
        corner = corner_table(root, args.corner, LIMITS)
        workdir = root / (args.out or f"build/drainterm/{args.corner}")
        setup = standalone(environ, root, args.corner, None, workdir, LIMITS, args.core)
        fitter = Fitter(root, setup, args.corner, float(corner["temp"]), args.jobs, args.switch_law)
        figures = figures_of(fit_term(fitter))
    except (MeasureError, OSError, ValueError) as error:
        print(f"ktm.drainterm: {error}", file=sys.stderr)
        return 1
    cpu, wall = child_cpu_seconds() - before, time.monotonic() - start
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"ktm.drainterm: {cpu:.0f} s CPU in ngspice and openvaf, {wall:.0f} s wall", file=sys.stderr)
    if args.record:
        command = "python3 -m ktm.drainterm " + " ".join(argv if argv is not None else sys.argv[1:])
        comments = [f"Generated by {command}; transistor_* from ktm_quad's schematic on the quad-alone bench, "
                    f"model_* and law_* from the Verilog-A quad of ktm.model's fit with and without the fitted term",
                    f"Corner {args.corner}, no mismatch, fit on {core_name(args.core)}"
                    f"{', ' + args.run if args.run else ''}, switch law {args.switch_law}; "
                    f"{cpu:.0f} s CPU, {wall:.0f} s wall"]
        write_csv(args.record, comments, ["name", "value"], [[name, f"{value:.6g}"] for name, value in figures])
    return 0


if __name__ == "__main__":
    sys.exit(main())
