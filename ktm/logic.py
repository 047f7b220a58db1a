import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError

RTL = Path("rtl/ktm_trim_reg.sv")
LOAD_MODEL = Path("benches/logic/ktm_load_model.sv")
BENCH = Path("benches/logic/trim_reg_tb.sv")
RESET_BENCH = Path("benches/logic/trim_reg_reset_tb.sv")
MODEL = Path("model/keitrimmixer.va")
LOAD_PARAMETERS = ("rl", "trim_lin", "trim_cub")
TOP = "ktm_trim_reg"

KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL_VERILOG = ("verilog/sg13g2_stdcell.v", "verilog/sg13g2_udp.v")
CELL_LIBERTY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

OUTPUT_BITS = 6
RESET_SAMPLES = 2

HELP = """\
Runs the trim register's self-checking testbench and its reset test in Icarus, on the RTL and on a
gate netlist that yosys maps to the kit's sg13g2 cells, in $SIGNOFF_DIR (default build/logic).
The load model reads rl, trim_lin and trim_cub from the parameter lines of model/keitrimmixer.va.
Prints failures (failed checks of both testbench runs), reset_unknown_outputs (X or Z output bits
of both reset runs) and each run's own count."""

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)[^;]*;", re.MULTILINE)
VERILOG_A_NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)([TGMKkmunpfa]?)")
VERILOG_A_SCALE = {"": 1.0, "T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6,
                   "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMARY_WORD = "SUMMARY"
FAIL_LINE = re.compile(r"^FAIL\b", re.MULTILINE)


# LOAD PARAMETERS

def load_parameters(path):
    """Read rl, trim_lin and trim_cub from the 'parameter real NAME = VALUE' lines of a Verilog-A file."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"model {path} does not exist") from None
    found = {}
    for name, raw in PARAMETER.findall(text):
        if name not in LOAD_PARAMETERS:
            continue
        if name in found:
            raise MeasureError(f"model {path} declares parameter {name} twice")
        match = VERILOG_A_NUMBER.fullmatch(raw)
        if not match:
            raise MeasureError(f"model {path}: parameter {name} = {raw!r} is not a number")
        found[name] = float(match.group(1)) * VERILOG_A_SCALE[match.group(2)]
    missing = [name for name in LOAD_PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"model {path} declares no parameter real {', '.join(missing)}")
    if found["rl"] <= 0 or found["trim_lin"] <= 0:
        raise MeasureError(f"model {path}: rl = {found['rl']:g} and trim_lin = {found['trim_lin']:g} "
                           "must be positive")
    return found


# SUMMARY LINES

def parse_summary(text, bench, fields):
    """Return the integer fields of the one line 'SUMMARY bench name=N ...' that a testbench prints."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(SUMMARY_WORD)]
    ours = [line for line in lines if line.split()[1:2] == [bench]]
    if not ours:
        raise MeasureError(f"{bench} printed no {SUMMARY_WORD} line")
    if len(ours) > 1:
        raise MeasureError(f"{bench} printed {len(ours)} {SUMMARY_WORD} lines")
    pattern = " ".join([SUMMARY_WORD, re.escape(bench)] + [rf"{name}=(\d+)" for name in fields])
    match = re.fullmatch(pattern, ours[0])
    if not match:
        raise MeasureError(f"{bench}: garbled summary {ours[0]!r}, expected fields {', '.join(fields)}")
    return {name: int(value) for name, value in zip(fields, match.groups())}


def bench_failures(text, bench="trim_reg_tb"):
    values = parse_summary(text, bench, ("checks", "failures"))
    if values["checks"] == 0:
        raise MeasureError(f"{bench} made no check")
    if values["failures"] > values["checks"]:
        raise MeasureError(f"{bench} counts {values['failures']} failures in {values['checks']} checks")
    printed = len(FAIL_LINE.findall(text))
    if printed != values["failures"]:
        raise MeasureError(f"{bench} counts {values['failures']} failures but printed {printed} FAIL lines")
    return values["failures"]


def reset_unknown(text, bench="trim_reg_reset_tb"):
    values = parse_summary(text, bench, ("samples", "unknown"))
    if values["samples"] != RESET_SAMPLES:
        raise MeasureError(f"{bench} sampled the outputs {values['samples']} times, not {RESET_SAMPLES}")
    if values["unknown"] > OUTPUT_BITS * RESET_SAMPLES:
        raise MeasureError(f"{bench} counts {values['unknown']} unknown bits in {RESET_SAMPLES} samples "
                           f"of {OUTPUT_BITS}")
    return values["unknown"]


# TOOLS

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, folder, log_name, environ=None):
    """Run a tool in folder, keep its output in log_name, and return that output."""
    if shutil.which(command[0]) is None:
        raise MeasureError(f"{command[0]} is not on the PATH")
    log = folder / log_name
    result = subprocess.run(command, cwd=folder, env=environ, capture_output=True, text=True, errors="replace")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise MeasureError(f"{' '.join(command[:2])} ended with status {result.returncode} (log {log}):\n{tail}")
    return output


@dataclass(frozen=True)
class Sources:
    rtl: Path
    load_model: Path
    bench: Path
    reset_bench: Path
    cells: tuple = ()


def compile_and_run(sources, top, design, folder, name, plusargs=()):
    image = folder / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, design), *map(str, sources)],
             folder, f"{name}.compile.log")
    return run_tool(["vvp", "-n", str(image), *plusargs], folder, f"{name}.log")


def synthesise(rtl, liberty, folder):
    """Map the RTL to the kit's cells with yosys, returning the gate netlist."""
    netlist = folder / f"{TOP}_gates.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "check -assert",
        f"write_verilog -noattr {netlist}",
    ]) + "\n")

    # yosys-abc writes its scratch files under TMPDIR
    environ = dict(os.environ, TMPDIR="/tmp")
    run_tool(["yosys", "-q", "-s", str(script)], folder, "synth.log", environ)
    if not netlist.is_file():
        raise MeasureError(f"yosys wrote no netlist {netlist}")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^module {TOP}\b", text, re.MULTILINE) or "sg13g2_df" not in text:
        raise MeasureError(f"gate netlist {netlist} holds no module {TOP} with sg13g2 flip-flops")
    return netlist


# BENCH

def measure(root, folder, pdk_root, rtl=None):
    folder.mkdir(parents=True, exist_ok=True)
    parameters = load_parameters(root / MODEL)
    plusargs = [f"+{name}={value!r}" for name, value in parameters.items()]
    rtl = Path(rtl or root / RTL).resolve()
    for path in (rtl, root / LOAD_MODEL, root / BENCH, root / RESET_BENCH):
        if not path.is_file():
            raise MeasureError(f"source {path} does not exist")
    cells = [Path(pdk_root) / KIT_CELLS / name for name in CELL_VERILOG]
    liberty = Path(pdk_root) / KIT_CELLS / CELL_LIBERTY
    for path in (*cells, liberty):
        if not path.is_file():
            raise MeasureError(f"kit file {path} does not exist")

    gates = synthesise(rtl, liberty, folder)
    counts = {}
    for view, design in (("rtl", [rtl]), ("gates", [gates, *cells])):
        text = compile_and_run([root / LOAD_MODEL, root / BENCH], "trim_reg_tb", design, folder,
                               f"trim_reg_tb_{view}", plusargs)
        counts[f"failures_{view}"] = bench_failures(text)
        text = compile_and_run([root / RESET_BENCH], "trim_reg_reset_tb", design, folder,
                               f"trim_reg_reset_tb_{view}")
        counts[f"reset_unknown_outputs_{view}"] = reset_unknown(text)

    return [
        ("failures", counts["failures_rtl"] + counts["failures_gates"]),
        ("reset_unknown_outputs", counts["reset_unknown_outputs_rtl"] + counts["reset_unknown_outputs_gates"]),
        *sorted(counts.items()),
    ]


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.logic", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--rtl", help=f"register source in place of {RTL}")
    args = parser.parse_args(argv)
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()
    folder = Path(args.dir or environ.get("SIGNOFF_DIR") or root / "build/logic").resolve()

    before = child_cpu_seconds()
    start = time.monotonic()
    try:
        values = measure(root, folder, environ.get("PDK_ROOT", "/opt/pdk"), args.rtl)
    except (MeasureError, OSError) as error:
        print(f"ktm.logic: {error}", file=sys.stderr)
        return 1
    print(f"ktm.logic: took {child_cpu_seconds() - before:.1f} s CPU, {time.monotonic() - start:.1f} s wall",
          file=sys.stderr)

    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
