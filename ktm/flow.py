import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ktm import MeasureError

CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
PLATFORM = "ihp-sg13g2"
DESIGN = "ktm_trim_reg"
VARIANT = "base"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
ROUTE_METRIC = "detailedroute__route__drc_errors"

HELP = """\
Runs the stock OpenROAD flow of $FLOW_HOME on the trim register (flow/config.mk, flow/constraint.sdc)
in $SIGNOFF_DIR (default build/flow), with NUM_CORES from the environment (default 2). Then reads
6_final.odb and its SPEF into openroad once for each of the flow's corners, slow and fast, with
that corner's Liberty alone and the constraints with their 5 % derate. Prints route_violations
(after detailed routing), slack_slow_ns and slack_fast_ns (worst of setup and hold at that
corner) and the setup and hold slacks on their own."""

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE | re.IGNORECASE)
MAKE_VARIABLE = re.compile(r"^(\w+): (.*)$", re.MULTILINE)

STA_SCRIPT = """\
{read_liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "CHECK SETUP BEGIN"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "CHECK SETUP END"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, folder, log_name, environ):
    if shutil.which(command[0]) is None:
        raise MeasureError(f"{command[0]} is not on the PATH")
    log = folder / log_name
    with log.open("w") as handle:
        status = subprocess.run(command, cwd=folder, env=environ, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.strip().splitlines()[-8:])
        raise MeasureError(f"{command[0]} ended with status {status} (log {log}):\n{tail}")
    return text


# REPORTS

def route_violations(metrics_text, drc_report_text, source="route"):
    """Violations left by detailed routing, from its metrics, which must agree with its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source} metrics are not JSON: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{source} metrics give {ROUTE_METRIC} as {value!r}, not a count")
    listed = len(VIOLATION.findall(drc_report_text))
    if listed != value:
        raise MeasureError(f"{source} metrics count {value} violations, its DRC report lists {listed}")
    return value


def worst_slacks(text, corner):
    """Setup and hold slack (ns) that report_worst_slack printed, once each."""
    found = {}
    for kind, raw in WORST_SLACK.findall(text):
        if kind in found:
            raise MeasureError(f"STA at {corner} printed the worst {kind} slack twice")
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"STA at {corner} printed the worst {kind} slack as {raw!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"STA at {corner} found no {kind} path (worst slack {raw})")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"STA at {corner} printed no worst {kind} slack")
    return found["max"], found["min"]


def check_setup_clean(text, corner):
    match = re.search(r"^CHECK SETUP BEGIN\n(.*?)^CHECK SETUP END$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"STA at {corner} did not finish check_setup")
    if match.group(1).strip():
        raise MeasureError(f"STA at {corner}: check_setup reports\n{match.group(1).strip()}")


# FLOW

def make_command(root, folder, cores, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={folder}",
            f"KTM_ROOT={root}", f"NUM_CORES={cores}", *targets]


def flow_libraries(root, folder, environ, cores):
    """The Liberty files of each corner, as the flow itself resolves them."""
    targets = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    command = make_command(root, folder, cores, *targets)
    text = run_tool(command, folder, "libraries.log", environ)
    values = dict(MAKE_VARIABLE.findall(text))
    libraries = {}
    for corner in CORNERS:
        files = values.get(f"{corner.upper()}_LIB_FILES", "").split()
        if not files or not all(Path(path).is_file() for path in files):
            raise MeasureError(f"the flow gives {corner.upper()}_LIB_FILES as {files!r}")
        libraries[corner] = files
    return libraries


def corner_slacks(folder, results, liberty, corner, root, environ):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        read_liberty="\n".join(f"read_liberty {path}" for path in liberty), odb=results / "6_final.odb",
        sdc=root / SDC, spef=results / "6_final.spef"))
    text = run_tool(["openroad", "-exit", "-no_init", "-no_splash", str(script)], folder,
                    f"sta_{corner}.log", environ)
    check_setup_clean(text, corner)
    return worst_slacks(text, corner)


def measure(root, folder, cores):
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # yosys-abc writes its scratch files under TMPDIR
    environ = dict(os.environ, TMPDIR="/tmp")
    run_tool(make_command(root, folder, cores, "finish"), folder, "flow.log", environ)

    results = folder / "results" / PLATFORM / DESIGN / VARIANT
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    needed = (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
              logs / "5_2_route.json")
    for path in needed:
        if not path.is_file():
            raise MeasureError(f"the flow wrote no {path}")
    violations = route_violations((logs / "5_2_route.json").read_text(errors="replace"),
                                  (reports / "5_route_drc.rpt").read_text(errors="replace"))

    values = [("route_violations", violations)]
    libraries = flow_libraries(root, folder, environ, cores)
    for corner in CORNERS:
        setup, hold = corner_slacks(folder, results, libraries[corner], corner, root, environ)
        values += [(f"slack_{corner}_ns", min(setup, hold)), (f"setup_slack_{corner}_ns", setup),
                   (f"hold_slack_{corner}_ns", hold)]
    return values


def cores_from(environ):
    raw = environ.get("NUM_CORES", "2")
    if not raw.isdigit() or int(raw) < 1:
        raise MeasureError(f"NUM_CORES = {raw!r} is not a positive whole number")
    return int(raw)


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.flow", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()
    folder = Path(args.dir or environ.get("SIGNOFF_DIR") or root / "build/flow").resolve()

    before = child_cpu_seconds()
    start = time.monotonic()
    try:
        values = measure(root, folder, cores_from(environ))
    except (MeasureError, OSError) as error:
        print(f"ktm.flow: {error}", file=sys.stderr)
        return 1
    print(f"ktm.flow: took {child_cpu_seconds() - before:.1f} s CPU, {time.monotonic() - start:.1f} s wall",
          file=sys.stderr)

    for name, value in values:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
