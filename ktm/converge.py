import argparse
import math
import os
import re
import sys
from pathlib import Path

from ktm import MeasureError
from ktm import intercept
from ktm.post import LO_REVERSED_RECORD, RECORD, read_twotone
from ktm.records import read_figure
from ktm.spice import parse_number
from ktm.trim import LOG_ERROR, DeckTemplate, NgspiceRunner, standalone
from ktm.trimfit import check_code

HELP = """\
Convergence record of a two-tone bench setting on one mismatch sample at one code. Runs the deck as it
is (base), with half its maximum step and reltol 1e-5 (fine), and over a second 200 ns window that
starts where the deck's transient ends (late). Prints the IM2 phasor of each and its change against the base run, which must
stay within 0.5 dB and 5 degrees."""

LIMIT_DB = 0.5
LIMIT_DEG = 5.0
TRAN = re.compile(r"^tran 10p (\S+) 0 (\S+)$", re.MULTILINE)
LATE_WINDOW = 200e-9  # s


# DECK VARIANTS

def transient(text):
    """Stop time and maximum step of the deck's two transients, which must be the same line."""
    lines = TRAN.findall(text)
    if len(lines) != 2 or lines[0] != lines[1]:
        found = ", ".join(f"'tran 10p {stop} 0 {step}'" for stop, step in lines) or "no 'tran 10p STOP 0 STEP'"
        raise MeasureError(f"the deck holds {found}, {len(lines)} times, and the variants need one "
                           f"such line in both passes")
    try:
        return parse_number(lines[0][0]), parse_number(lines[0][1])
    except ValueError:
        raise MeasureError(f"the deck's transient 'tran 10p {lines[0][0]} 0 {lines[0][1]}' is not numbers") from None


def nanoseconds(value):
    return f"{value * 1e9:g}n"


def picoseconds(value):
    return f"{value * 1e12:g}p"


def variant(text, name):
    stop, step = transient(text)
    if name == "base":
        return text
    if name == "fine":
        lines = TRAN.sub(f"tran 10p {nanoseconds(stop)} 0 {picoseconds(step / 2)}", text).splitlines()
        return "\n".join(lines[:3] + [".option reltol=1e-5"] + lines[3:]) + "\n"
    if name == "late":
        return TRAN.sub(f"tran 10p {nanoseconds(stop + LATE_WINDOW)} 0 {picoseconds(step)}", text)
    raise MeasureError(f"no variant {name}")


def phase_change(first, second):
    return (math.degrees(math.atan2(second.imag, second.real) - math.atan2(first.imag, first.real)) + 180) % 360 - 180


# RUNS

def run_variant(name, template, code, setup, root, runner):
    if name == "late":
        stop, _ = transient(template.render(code, setup.header, setup.netlist, root))
        template = DeckTemplate(template.path, [("tset", nanoseconds(stop))])
    folder = setup.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    for record in (RECORD, LO_REVERSED_RECORD, "ngspice.log"):
        (folder / record).unlink(missing_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(variant(template.render(code, setup.header, setup.netlist, root), name))
    print(f"ktm.converge: {name} at code {code} in {folder}", file=sys.stderr)
    status, log = runner(folder)
    if status != 0:
        raise MeasureError(f"ngspice exited with status {status} in {folder}")
    errors = [line.strip() for line in log.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise MeasureError(f"ngspice reported an error in {folder}: {errors[0]}")
    read_figure(log, "bias_gb_v", f"ngspice log in {folder}")
    return read_twotone(folder, deck)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.converge", description=HELP)
    parser.add_argument("--deck", required=True, help="two-tone deck template, holding code=0 once")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--sample", type=int, required=True, help="mismatch sample, used as the seed")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--out", metavar="DIR", help="run folder (default build/converge/CORNER_sample_N)")
    parser.add_argument("--core", metavar="NETLIST", help="ktm_core netlist in place of blocks/ktm_core.spice")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()

    try:
        check_code(args.code)
        template = DeckTemplate(root / args.deck)
        workdir = root / (args.out or f"build/converge/{args.corner}_sample_{args.sample}")
        setup = standalone(dict(os.environ), root, args.corner, args.sample, workdir, core=args.core)
        runner = NgspiceRunner(setup.environ)
        results = {name: run_variant(name, template, args.code, setup, root, runner)
                   for name in ("base", "fine", "late")}
    except (MeasureError, OSError) as error:
        print(f"ktm.converge: {error}", file=sys.stderr)
        return 1

    base = results["base"]
    held = True
    for name, result in results.items():
        print(f"{name}_im2_db = {result.im2_db:.4f}")
        print(f"{name}_im2_phase_deg = {result.im2_phase_deg:.3f}")
        print(f"{name}_iip2_dbm = {result.iip2_dbm:.4f}")
        print(f"{name}_lo_odd_im2_db = {result.lo_odd_im2_db:.4f}")
        if name != "base":
            change_db = result.im2_db - base.im2_db
            change_deg = phase_change(base.im2, result.im2)
            print(f"{name}_change_db = {change_db:.4f}")
            print(f"{name}_change_deg = {change_deg:.3f}")
            held &= abs(change_db) <= LIMIT_DB and abs(change_deg) <= LIMIT_DEG
    print(f"converged = {int(held)}")
    return 0 if held else 3


if __name__ == "__main__":
    sys.exit(main())
