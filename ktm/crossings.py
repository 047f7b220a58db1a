import argparse
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ktm import MeasureError
from ktm.records import read_figure
from ktm.samples import provenance
from ktm.trim import child_cpu_seconds, corner_table

HELP = """\
Runs the gain and two-tone benches once at each crossing corner of a design-run configuration
(signoff sim CONFIG BENCH --corner NAME), the mismatch-free trim with the straight coupling at each
crossing (as make selfmix does at the locked corners), and the trim at the slow corner with the
RF-to-LO coupling crossed (ckx=1) for mismatch samples 1 and 2, JOBS runs side by side, and writes
the tables to doc/crossings.md. The trims take ktm_core from --core (the schematic without it). A run
that fails is listed as such, and the command then exits with status 1 after the table is written."""

CONFIG = Path("benches/crossings.toml")
CROSSINGS = ("ss_hot", "ff_cold", "ff_hot_low", "ff_wcs", "ss_bcs")
TRIM_CORNER = "slow"
TRIM_SAMPLES = (1, 2)
SUMMARY = re.compile(r"^(gain|twotone) .*?: (.*)$", re.MULTILINE)
PAIR = re.compile(r"([A-Za-z_]\w*)=(\S+?)(?:,|$)")

BENCH_FIGURES = {
    "gain": [("gain_db", "gain (dB)", "{:.2f}")],
    "twotone": [
        ("iip3_dbm", "IIP3 (dBm)", "{:+.2f}"),
        ("iip2_dbm", "IIP2 at code 0 (dBm)", "{:+.2f}"),
        ("rf_lo_coupling_db", "RF to LO (dB)", "{:.1f}"),
        ("headroom_m1_v", "M1 (mV)", "mV"),
        ("headroom_m2_v", "M2 (mV)", "mV"),
        ("headroom_sw_v", "switches (mV)", "mV"),
        ("sw_vds_min_v", "switch V_DS min (mV)", "mV"),
        ("vcs_dc_v", "V_CS (mV)", "mV"),
        ("gate_lo_v", "gate LO (mV)", "mV"),
    ],
}
TRIM_FIGURES = ("code", "code_clipped", "iip2_untrimmed_dbm", "iip2_trimmed_dbm", "residual_dbm", "refit")
SELFMIX_FIGURES = ("null_code", "iip2_balance_dbm", "code", "code_clipped", "iip2_trimmed_dbm", "residual_dbm")


@dataclass
class Outcome:
    label: str
    figures: dict = field(default_factory=dict)
    failure: str | None = None
    netlist: str = "schematic"


def parse_summary(bench, text, source):
    """Figures from the summary line that signoff sim prints for a bench's run."""
    lines = [match.group(2) for match in SUMMARY.finditer(text) if match.group(1) == bench]
    if len(lines) != 1:
        raise MeasureError(f"{source} holds {len(lines)} summary lines for {bench}, not one")
    pairs = PAIR.findall(lines[0])
    if not pairs or "runs failed" in lines[0]:
        raise MeasureError(f"{source}: {lines[0]}")
    figures = {}
    for name, value in pairs:
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{source} prints {name}={value}, not a number") from None
    missing = [name for name, _, _ in BENCH_FIGURES[bench] if name not in figures]
    if missing:
        raise MeasureError(f"{source} does not print {', '.join(missing)} for {bench}")
    return figures


# RUNS

def netlist_label(text):
    """What ktm_core ran as, from the cells that signoff sim names as schematic."""
    match = re.search(r"^Not a sign-off\. Schematic of ([^;]+);", text, re.MULTILINE)
    if not match:
        return "extracted or configured netlists"
    cells = [cell.strip() for cell in match.group(1).split(",")]
    if "ktm_core" in cells:
        return "schematic"
    return "reduced extraction of the drawn core, with ktm_bias from its schematic"


def run_bench(bench, corner, config, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder / "sim")]
    log = folder / "sim.log"
    with log.open("w") as handle:
        subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    outcome = Outcome(f"{bench} {corner}")
    text = log.read_text(errors="replace")
    outcome.netlist = netlist_label(text)
    try:
        outcome.figures = parse_summary(bench, text, str(log))
    except MeasureError as error:
        outcome.failure = str(error)
    return outcome


def run_trim(sample, deck, folder, python, core=None):
    command = ["--corner", TRIM_CORNER, "--sample", str(sample), "--set", "ckx=1"]
    return trim_outcome(f"trim {TRIM_CORNER} sample {sample}", command, TRIM_FIGURES, deck, folder, python, core)


def run_selfmix(corner, config, deck, folder, python, core=None):
    command = ["--corner", corner, "--config", str(config), "--nominal", "--set", "ckx=0"]
    return trim_outcome(f"selfmix {corner}", command, SELFMIX_FIGURES, deck, folder, python, core)


def trim_outcome(label, options, names, deck, folder, python, core):
    folder.mkdir(parents=True, exist_ok=True)
    command = [python, "-m", "ktm.trim", "--deck", deck, *options, "--out", str(folder / "run")]
    command += ["--core", core] if core is not None else []
    with (folder / "figures.txt").open("w") as out, (folder / "trim.log").open("w") as log:
        status = subprocess.run(command, stdout=out, stderr=log, env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    outcome = Outcome(label, netlist=trim_netlist(core))
    if status != 0:
        lines = (folder / "trim.log").read_text(errors="replace").strip().splitlines()
        outcome.failure = lines[-1] if lines else f"ktm.trim exited with status {status}"
        return outcome
    text = (folder / "figures.txt").read_text(errors="replace")
    try:
        outcome.figures = {name: read_figure(text, name, str(folder / "figures.txt")) for name in names}
    except MeasureError as error:
        outcome.failure = str(error)
    return outcome


def trim_netlist(core):
    if core is None:
        return "schematic"
    return "reduced extraction of the drawn core, with ktm_bias from its schematic"


# TABLES

def cell(value, style):
    if style == "mV":
        return f"{value * 1e3:.0f}"
    return style.format(value)


def bench_table(bench, outcomes, corners):
    columns = BENCH_FIGURES[bench]
    lines = ["| corner | " + " | ".join(title for _, title, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        outcome = outcomes[f"{bench} {corner['name']}"]
        if outcome.failure:
            lines.append(f"| {corner['name']} | failed: {outcome.failure.replace('|', '/')} |" + " |" * (len(columns) - 1))
            continue
        lines.append(f"| {corner['name']} | " + " | ".join(cell(outcome.figures[name], style) for name, _, style in columns) + " |")
    return lines


def corner_row(corner):
    passives = {corner.get(family, "typ") for family in ("res", "cap", "hbt")}
    passive = passives.pop() if len(passives) == 1 else "/".join(corner.get(family, "typ") for family in ("res", "cap", "hbt"))
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | {passive} |"


def report(corners, outcomes, cpu_seconds, wall_seconds, jobs, command, where):
    netlists = sorted({outcome.netlist for outcome in outcomes.values()})
    lines = [
        "# Gain, two-tone and trim at the crossings",
        "",
        "The crossings combine process, supply, temperature and passive corners that the locked corners",
        f"do not. They are defined in {CONFIG} beside the locked corners, which it includes. The figures",
        f"below come from the {' and '.join(netlists)} and were written by `{command}` {where}. The run took",
        f"{cpu_seconds:.0f} s of CPU time and {wall_seconds:.0f} s of wall time, with at most {jobs} at a time.",
        "",
        "| corner | process | supply (V) | temperature (C) | res, cap, hbt |",
        "|---|---|---|---|---|",
        *[corner_row(corner) for corner in corners],
        "",
        "## Gain and two-tone benches",
        "",
        "Each bench ran once at each crossing without mismatch, through `signoff sim`.",
        "",
        *bench_table("gain", outcomes, corners),
        "",
        *bench_table("twotone", outcomes, corners),
    ]
    selfmix = [outcomes.get(f"selfmix {corner['name']}") for corner in corners]
    if not all(selfmix):
        lines += ["", "The mismatch-free trim was not run at the crossings."]
    else:
        lines += selfmix_table(corners, selfmix)
    trims = [outcomes.get(f"trim {TRIM_CORNER} sample {sample}") for sample in TRIM_SAMPLES]
    if not all(trims):
        lines += ["", "The trim with the coupling crossed was not run."]
    else:
        lines += trim_table(trims)
    failed = [outcome.label for outcome in outcomes.values() if outcome.failure]
    if failed:
        lines += ["", "These runs failed: " + ", ".join(failed) + "."]
    return "\n".join(lines) + "\n"


def selfmix_table(corners, outcomes):
    lines = [
        "",
        "## LO-leakage term without mismatch",
        "",
        "The trim ran without mismatch and with the straight coupling at each crossing, as `make selfmix`",
        f"does at the locked corners, standalone on the {outcomes[0].netlist}. The term is the final fit",
        "read at code -1/2, where the load holds no imbalance.",
        "",
        "| corner | null | term at code -1/2 (dBm) | code | clipped | trimmed IIP2 (dBm) | residual (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    return lines + trim_rows([corner["name"] for corner in corners], outcomes, lambda values: [
        f"{values['null_code']:+.1f}", f"{values['iip2_balance_dbm']:+.2f}", f"{int(values['code']):+d}",
        "yes" if values["code_clipped"] else "no", f"{values['iip2_trimmed_dbm']:+.2f}",
        f"{values['residual_dbm']:+.2f}"])


def trim_rows(labels, outcomes, cells):
    """One table row a trim, and a failed trim's reason in place of its figures."""
    rows = []
    for label, outcome in zip(labels, outcomes):
        if outcome.failure:
            rows.append(f"| {label} | failed: {outcome.failure.replace('|', '/')} | | | | | |")
        else:
            rows.append(f"| {label} | " + " | ".join(cells(outcome.figures)) + " |")
    return rows


def trim_table(trims):
    lines = [
        "",
        "## Trim with the coupling crossed",
        "",
        f"The trim ran at {TRIM_CORNER} with C_k from RFP to LON and from RFN to LOP (`--set ckx=1`), which",
        "reverses the sign of the LO-leakage IM2 term, on mismatch samples "
        + " and ".join(str(sample) for sample in TRIM_SAMPLES) + f". ktm.trim runs standalone on the {trims[0].netlist}.",
        "",
        "| sample | code | clipped | refit | untrimmed IIP2 (dBm) | trimmed IIP2 (dBm) | residual (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    return lines + trim_rows(TRIM_SAMPLES, trims, lambda values: [
        f"{int(values['code']):+d}", "yes" if values["code_clipped"] else "no", "yes" if values["refit"] else "no",
        f"{values['iip2_untrimmed_dbm']:+.2f}", f"{values['iip2_trimmed_dbm']:+.2f}", f"{values['residual_dbm']:+.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.crossings", description=HELP)
    parser.add_argument("--deck", default="benches/twotone.sp", help="two-tone deck of the trim runs")
    parser.add_argument("--config", default=str(CONFIG), metavar="TOML")
    parser.add_argument("--only", metavar="NAMES", help="these crossings, with commas between them, and no trim with the crossed coupling")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", metavar="MD", help="tables (default doc/crossings.md)")
    parser.add_argument("--work", metavar="DIR", default="build/crossings", help="run folders")
    parser.add_argument("--core", metavar="NETLIST", help="ktm_core netlist of the trims, passed on to ktm.trim")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    root = Path.cwd().resolve()
    names = args.only.split(",") if args.only else list(CROSSINGS)
    out = root / (args.out or "doc/crossings.md")
    work = root / args.work
    command = shlex.join(["python3", "-m", "ktm.crossings", *(argv if argv is not None else sys.argv[1:])])

    # Unknown corners stop here, before an earlier table is overwritten
    try:
        corners = [corner_table(root, name, args.config) for name in names]
    except MeasureError as error:
        print(f"ktm.crossings: {error}", file=sys.stderr)
        return 1

    if args.core is not None and not (root / args.core).is_file():
        print(f"ktm.crossings: {args.core} does not exist; make extracted writes the drawn core's netlist",
              file=sys.stderr)
        return 1

    jobs = [(run_selfmix, (name, args.config, args.deck, work / name / "selfmix", sys.executable, args.core))
            for name in names]
    jobs += [(run_bench, (bench, name, args.config, work / name / bench))
             for name in names for bench in ("twotone", "gain")]
    if not args.only:
        jobs += [(run_trim, (sample, args.deck, work / f"{TRIM_CORNER}_ckx_sample_{sample}", sys.executable,
                             args.core)) for sample in TRIM_SAMPLES]

    start, before = time.monotonic(), child_cpu_seconds()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: job[0](*job[1]), jobs))
    wall, cpu = time.monotonic() - start, child_cpu_seconds() - before

    outcomes = {outcome.label: outcome for outcome in done}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(corners, outcomes, cpu, wall, args.jobs, command, provenance(root)))
    print(f"ktm.crossings: wrote {out.relative_to(root)}, {cpu:.0f} s CPU, {wall:.0f} s wall", file=sys.stderr)
    failed = [outcome for outcome in done if outcome.failure]
    for outcome in failed:
        print(f"ktm.crossings: {outcome.label} failed: {outcome.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
