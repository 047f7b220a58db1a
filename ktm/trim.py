import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ktm import MeasureError
from ktm import intercept
from ktm import trimfit
from ktm.post import LO_REVERSED_RECORD, RECORD, read_twotone
from ktm.records import read_figure
from ktm.spice import ASSIGNMENT, parse_number, strip_comment

LIMITS = Path("signoff/keitrimmixer.limits.toml")
CONFIG = Path("signoff/keitrimmixer.toml")
KIT_MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
KIT_INIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
SIGNOFF_ENV = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR")

# The operating point moves by about 1e-11 V with the code through solver tolerance, while two
# mismatch draws differ in GB by millivolts.
BIAS_TOLERANCE = 1e-6  # V

ROOT_TOKEN = re.compile(r"\$\{ROOT\}|\$ROOT\b")
CODE_ZERO = re.compile(r"(?<![\w.])(code\s*=\s*)0(?![\w.])", re.IGNORECASE)
LOG_ERROR = re.compile(r"\berror\b|\baborted\b|timestep too small|\bfatal\b", re.IGNORECASE)
LIB_LINE = re.compile(r"\.lib\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S+)", re.IGNORECASE)
SECTION = re.compile(r"(mos|res|cap|hbt|dio)_([a-z]+)(_mismatch|_stat|)", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_]\w*")
NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"

HELP = """\
Fits the load trim of one part from two-tone runs at codes -16 and +15, refits once with codes
round(c0) - 8 and round(c0) + 7 when the null c0 lies beyond +-20, and confirms at the chosen code.
Prints iip2_trimmed_dbm, code, code_clipped, residual_dbm, iip2_untrimmed_dbm, bias_gb_v,
iip2_fit_lo_dbm, iip2_fit_hi_dbm, refit, null_code (the final fit's c0) and iip2_balance_dbm (the
final fit at code -1/2, where the load holds no imbalance). iip2_untrimmed_dbm is the fit interpolated at code 0,
not a simulation at code 0. With --fit-at the fit runs use that corner's model sections, temperature
and supply, the confirm run uses the part's own corner, and iip2_dbm, code, code_clipped and
bias_gb_v are printed. Under signoff the SIGNOFF_* variables give the header, netlist and folder.

With --corner and --sample the header is built from the corner table of the limits (or of --config and
the files it includes, which may add design-run corners such as the crossings), with the kit's
mismatch sections and the sample as seed, and the run goes to build/trim/CORNER_sample_N. With
--corner and --nominal it uses the corner's plain sections, so no mismatch is drawn, and goes to
build/trim/CORNER_nominal. --out gives another folder. --set NAME=VALUE, which may be repeated,
rewrites the one .param assignment of NAME in the copy of the deck (--set ck=0 removes the RF to LO
coupling). Files the deck includes are not searched.

The numerical floor of the bench is the IIP2 of a mismatch-free run without coupling:
  python3 -m ktm.trim --deck benches/twotone.sp --corner tt --nominal --set ck=0"""


# DECK TEMPLATE

class DeckTemplate:
    def __init__(self, path, settings=()):
        self.path = Path(path)
        try:
            lines = self.path.read_text().splitlines()
        except FileNotFoundError:
            raise MeasureError(f"deck {self.path} does not exist") from None
        if not lines or not lines[0].strip():
            raise MeasureError(f"deck {self.path} has no title line")
        self.title = lines[0]
        self.body = lines[1:]
        found = sum(len(CODE_ZERO.findall(line)) for line in self.body if not is_comment(line))
        if found != 1:
            raise MeasureError(f"deck {self.path} holds code=0 {found} times, the trim needs it exactly once")
        self.changes = [self.set_param(name, value) for name, value in settings]

    def set_param(self, name, value):
        """Give the deck's one .param assignment of name a new value, returning the old one."""
        if name.lower() == "code":
            raise MeasureError("--set cannot give code, which the trim sets on every run")
        found = []
        statement = False
        control = False
        for index, line in enumerate(self.body):
            stripped = line.strip()
            if not stripped or is_comment(line):
                continue
            word = stripped.split(None, 1)[0].lower()
            if word == ".control":
                control = True
            elif word == ".endc":
                control = False
            if not stripped.startswith("+"):
                statement = word == ".param" and not control
            if not statement:
                continue
            assignments = ASSIGNMENT.finditer(strip_comment(line))
            found += [(index, match) for match in assignments if match.group(1).lower() == name.lower()]

        if not found:
            raise MeasureError(
                f"deck {self.path} has no .param assignment of {name} (included files are not searched)")
        if len(found) > 1:
            lines = ", ".join(str(index + 2) for index, _ in found)
            raise MeasureError(f"deck {self.path} assigns {name} {len(found)} times (lines {lines}), "
                               f"so --set cannot tell which to change")
        index, match = found[0]
        line = self.body[index]
        self.body[index] = line[:match.start(2)] + value + line[match.end(2):]
        return name, match.group(2), value

    def render(self, code, header, netlist, root):
        lines = [self.title, f".include {header}", f".include {netlist}"]
        for line in self.body:
            if not is_comment(line):
                line = CODE_ZERO.sub(lambda match: f"{match.group(1)}{code}", line)
            lines.append(ROOT_TOKEN.sub(lambda match: str(root), line))
        return "\n".join(lines) + "\n"


def is_comment(line):
    return line.lstrip().startswith("*")


# HEADER

def corner_table(root, name, config=LIMITS):
    """A corner of a configuration, searched through the files that it includes."""
    corners = {}
    for path, corner in config_corners(root, Path(config)):
        corners.setdefault(corner.get("name"), (path, corner))
    if name not in corners:
        raise MeasureError(f"{root / config} has no corner named {name}, nor has any file it includes")
    path, corner = corners[name]
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise MeasureError(f"corner {name} in {path} has no {key}")
    return corner


def config_corners(root, config, seen=()):
    path = root / config
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not valid TOML: {error}") from None
    found = [(path, corner) for corner in table.get("corner", [])]
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found += config_corners(root, Path(other), (*seen, path))
    return found


def corner_sections(corner):
    """Model section stem of each device family at a corner of the limits."""
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise MeasureError(f"corner {corner['name']} has process {process!r}")
    sections = {"mos": process, "dio": process}
    for family in ("res", "cap", "hbt"):
        value = corner.get(family, "typ")
        if value not in ("typ", "wcs", "bcs"):
            raise MeasureError(f"corner {corner['name']} has {family} = {value!r}")
        sections[family] = value
    return sections


def rewrite_header(text, corner, source="header"):
    """Move a header to another corner's model sections, temperature and supply."""
    sections = corner_sections(corner)
    lines = [f"* {corner['name']} models, temperature and supply, rewritten from {source}"]
    seen = {"temp": 0, "vdd": 0}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        word = stripped.split(None, 1)[0].lower() if stripped else ""

        if not stripped or stripped.startswith("*") or word in (".option", ".options", ".include"):
            lines.append(line)
            continue

        if word == ".lib":
            match = LIB_LINE.fullmatch(stripped)
            section = SECTION.fullmatch(match.group(2)) if match else None
            if not section:
                raise MeasureError(f"{source} line {number} not understood: {stripped}")
            family, _, suffix = section.groups()
            family = family.lower()
            if family == "dio" and sections["dio"] not in ("tt", "ss", "ff"):
                raise MeasureError(f"the kit has no diode section for process {sections['dio']}")
            lines.append(f".lib {match.group(1)} {family}_{sections[family]}{suffix.lower()}")
            continue

        if word == ".temp" and re.fullmatch(rf"\.temp\s+{NUMBER}", stripped, re.IGNORECASE):
            seen["temp"] += 1
            lines.append(f".temp {corner['temp']}")
            continue

        if word == ".param" and re.fullmatch(rf"\.param\s+vdd\s*=\s*{NUMBER}", stripped, re.IGNORECASE):
            seen["vdd"] += 1
            lines.append(f".param vdd={corner['vdd']}")
            continue

        raise MeasureError(f"{source} line {number} not understood: {stripped}")

    for name, count in seen.items():
        if count != 1:
            raise MeasureError(f"{source} sets {name} {count} times, the rewrite needs exactly one")
    return "\n".join(lines) + "\n"


def build_header(root, corner, sample, kit):
    """Header of a standalone run, laid out as signoff's own so that a sample draws the same mismatch.

    A sample of None gives the corner's plain sections, which draw no mismatch.
    """
    sections = corner_sections(corner)
    if sections["dio"] not in ("tt", "ss", "ff"):
        raise MeasureError(f"the kit has no diode section for process {sections['dio']}")
    models = kit / KIT_MODELS
    if sample is None:
        title = f"* {corner['name']} nominal, plain model sections without mismatch"
        suffix = ""
        options = spice_options(root)
    else:
        title = f"* {corner['name']} sample {sample}"
        suffix = "_mismatch"
        options = " ".join(filter(None, [f"seed={sample}", spice_options(root)]))
    lines = [
        title,
        f".lib {models / 'cornerMOSlv.lib'} mos_{sections['mos']}{suffix}",
        f".lib {models / 'cornerMOShv.lib'} mos_{sections['mos']}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{sections['res']}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{sections['cap']}{suffix}",
        f".lib {models / 'cornerHBT.lib'} hbt_{sections['hbt']}{suffix}",
        f".lib {models / 'cornerDIO.lib'} dio_{sections['dio']}",
        f".include {models / 'sg13g2_bondpad.lib'}",
    ]
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spice_options(root):
    path = root / CONFIG
    if not path.is_file():
        return ""
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not valid TOML: {error}") from None
    return config.get("spice", {}).get("options", "")


def kit_init(kit):
    """Start-up file with the kit's OSDI lines, paths expanded for this kit whatever $PDK holds."""
    path = kit / KIT_INIT
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"the kit's start-up file {path} does not exist") from None
    lines = []
    for line in text.splitlines():
        if line.strip().lower().startswith("osdi"):
            line = line.replace("$PDK_ROOT/$PDK", str(kit / "ihp-sg13g2"))
            lines.append(line.replace("$PDK_ROOT", str(kit)))
    if not lines:
        raise MeasureError(f"{path} holds no osdi lines")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


# SIMULATION

class NgspiceRunner:
    def __init__(self, environ, label="ktm.trim"):
        self.environ = dict(environ)
        self.label = label

    def __call__(self, folder):
        log = folder / "ngspice.log"
        before = child_cpu_seconds()
        start = time.monotonic()
        try:
            with log.open("w") as handle:
                status = subprocess.run(
                    ["ngspice", "-b", "deck.sp"], cwd=folder, env=self.environ,
                    stdout=handle, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise MeasureError("ngspice is not on the PATH") from None
        print(f"{self.label}: {folder.name} took {child_cpu_seconds() - before:.1f} s CPU, "
              f"{time.monotonic() - start:.1f} s wall", file=sys.stderr)
        return status, log.read_text(errors="replace")


def check_run(status, log, folder):
    """A run that exited non-zero or logged an error gives no figure."""
    if status != 0:
        raise MeasureError(f"ngspice exited with status {status} in {folder}")
    errors = [line.strip() for line in log.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise MeasureError(f"ngspice reported an error in {folder}: {errors[0]}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass(frozen=True)
class Run:
    role: str
    code: int
    header: Path
    folder: Path
    bias: float
    result: object

    @property
    def iip2_dbm(self):
        return self.result.iip2_dbm


class TrimBench:
    def __init__(self, template, root, netlist, workdir, runner, report=None):
        self.template = template
        self.root = root
        self.netlist = netlist
        self.workdir = workdir
        self.runner = runner
        self.report = report or (lambda text: print(text, file=sys.stderr))
        self.runs = []

    def run(self, role, code, header):
        trimfit.check_code(code)
        folder = self.workdir / role
        folder.mkdir(parents=True, exist_ok=True)

        # A stale record must never stand in for a failed run
        for name in (RECORD, LO_REVERSED_RECORD, "ngspice.log"):
            (folder / name).unlink(missing_ok=True)

        deck = folder / "deck.sp"
        deck.write_text(self.template.render(code, header, self.netlist, self.root))
        self.report(f"ktm.trim: {role} at code {code} in {folder}")
        status, log = self.runner(folder)
        check_run(status, log, folder)
        bias = read_figure(log, "bias_gb_v", f"ngspice log in {folder}")
        run = Run(role, code, header, folder, bias, read_twotone(folder, deck))
        self.runs.append(run)
        return run

    def find(self, code, header):
        """A run already made with this code and header, which a confirm run would only repeat."""
        for run in self.runs:
            if run.code == code and run.header == header:
                self.report(f"ktm.trim: confirm at code {code} is {run.role}")
                return run
        return None

    def check_bias(self):
        """Every run on one header must draw the same mismatch, which bias_gb_v shows."""
        first = {}
        for run in self.runs:
            other = first.setdefault(run.header, run)
            if abs(run.bias - other.bias) > BIAS_TOLERANCE:
                raise MeasureError(
                    f"bias_gb_v is {other.bias:.10g} V in {other.role} and {run.bias:.10g} V in {run.role} "
                    f"with the same header, so the mismatch draw differed")


# TRIM

def trim(bench, header, fit_header):
    roles = iter(("fit_lo", "fit_hi", "refit_lo", "refit_hi"))
    fits = {}

    def measure(code):
        run = bench.run(next(roles), code, fit_header)
        fits[run.role] = run
        return run.result.im2

    search = trimfit.search(measure)
    confirm = bench.find(search.choice.code, header) or bench.run("confirm", search.choice.code, header)
    bench.check_bias()
    return search, fits, confirm


def figures(search, fits, confirm, held):
    choice = search.choice
    if held:
        return [
            ("iip2_dbm", confirm.iip2_dbm),
            ("code", choice.code),
            ("code_clipped", int(choice.clipped)),
            ("bias_gb_v", confirm.bias),
        ]

    power_in = confirm.result.power_in_dbm

    # Residual from the final fit
    pair = [fits["refit_lo"], fits["refit_hi"]] if search.refit else [fits["fit_lo"], fits["fit_hi"]]
    fund = sum(run.result.fund_db for run in pair) / 2
    residual = intercept.intercept_dbm(power_in, fund, intercept.db(search.fit.residual, "residual"), 2)

    # Code 0 is interpolated from the first fit, whose codes lie either side of it, and is not simulated
    fund = (fits["fit_lo"].result.fund_db + fits["fit_hi"].result.fund_db) / 2
    untrimmed = intercept.iip2_dbm(power_in, fund, search.first.at(0))

    # Code -1/2 holds no imbalance, so the final fit there reads the IM2 that the trim must cancel
    final_fund = sum(run.result.fund_db for run in pair) / 2
    balance = intercept.iip2_dbm(power_in, final_fund, search.fit.at(-0.5))

    return [
        ("iip2_trimmed_dbm", confirm.iip2_dbm),
        ("code", choice.code),
        ("code_clipped", int(choice.clipped)),
        ("residual_dbm", residual),
        ("iip2_untrimmed_dbm", untrimmed),
        ("bias_gb_v", confirm.bias),
        ("iip2_fit_lo_dbm", fits["fit_lo"].iip2_dbm),
        ("iip2_fit_hi_dbm", fits["fit_hi"].iip2_dbm),
        ("refit", int(search.refit)),
        ("null_code", search.fit.null),
        ("iip2_balance_dbm", balance),
    ]


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name == "bias_gb_v":
        return f"{name} = {value:.10g}"
    return f"{name} = {value:.4f}"


# SETUP

@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    workdir: Path
    environ: dict


def from_signoff(environ, root):
    missing = [name for name in SIGNOFF_ENV if not environ.get(name)]
    if missing:
        raise MeasureError(f"environment lacks {', '.join(missing)}")
    header = (root / environ["SIGNOFF_HEADER"]).resolve()
    netlist = (root / environ["SIGNOFF_NETLIST"]).resolve()
    workdir = (root / environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    workdir.mkdir(parents=True, exist_ok=True)
    return Setup(header, netlist, workdir, dict(environ))


def default_workdir(root, corner_name, sample):
    run = "nominal" if sample is None else f"sample_{sample}"
    return root / "build" / "trim" / f"{corner_name}_{run}"


def core_netlist(root, core):
    """blocks/ktm_*.spice, with ktm_core taken from the netlist CORE when one is given."""
    blocks = sorted((root / "blocks").glob("ktm_*.spice"))
    if not blocks:
        raise MeasureError(f"no blocks/ktm_*.spice under {root}")
    if core is None:
        return "".join(path.read_text().rstrip("\n") + "\n" for path in blocks)
    path = root / core
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; make extracted writes the drawn core's netlist")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+ktm_core\s", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{path} holds no .subckt ktm_core")
    others = [block for block in blocks if block.name != "ktm_core.spice"]
    return "".join(block.read_text().rstrip("\n") + "\n" for block in others) + text.rstrip("\n") + "\n"


def standalone(environ, root, corner_name, sample, workdir, config=LIMITS, core=None):
    if not environ.get("PDK_ROOT"):
        raise MeasureError("environment lacks PDK_ROOT")
    kit = Path(environ["PDK_ROOT"])
    corner = corner_table(root, corner_name, config)

    # Every input is read before the folder is touched, so a bad one leaves an earlier run intact
    netlist_text = core_netlist(root, core)
    header_text = build_header(root, corner, sample, kit)
    init_text = kit_init(kit)

    init = workdir / "init"
    init.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "netlist.spice"
    netlist.write_text(netlist_text)
    header = workdir / "header.spice"
    header.write_text(header_text)
    (init / ".spiceinit").write_text(init_text)

    runs_environ = dict(environ)
    runs_environ.update({"SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"})
    return Setup(header, netlist, workdir, runs_environ)


def setting(text):
    name, sign, value = text.partition("=")
    name, value = name.strip(), value.strip()
    if not sign or not NAME.fullmatch(name) or not value or re.search(r"\s", value):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    if not (value.startswith("{") and value.endswith("}")):
        try:
            parse_number(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} gives neither a number nor a {{expression}}") from None
    return name, value


def check_arguments(parser, args):
    if args.nominal and args.corner is None:
        parser.error("--nominal needs --corner")
    if args.nominal and args.sample is not None:
        parser.error("--nominal and --sample exclude each other")
    if args.corner is not None and args.sample is None and not args.nominal:
        parser.error("--corner needs --sample or --nominal")
    if args.sample is not None and args.corner is None:
        parser.error("--sample needs --corner")
    if args.sample is not None and args.sample < 0:
        parser.error("--sample must not be negative")
    if args.out is not None and args.corner is None:
        parser.error("--out is for standalone runs, and under signoff SIGNOFF_DIR gives the folder")
    if args.core is not None and args.corner is None:
        parser.error("--core is for standalone runs, and under signoff SIGNOFF_NETLIST gives the netlist")
    names = [name.lower() for name, _ in args.settings]
    for name in sorted({name for name in names if names.count(name) > 1}):
        parser.error(f"--set gives {name} more than once")


def main(argv=None, runner=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.trim", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--deck", required=True, help="two-tone deck template, holding code=0 once")
    parser.add_argument("--fit-at", metavar="CORNER", help="fit at this corner of the limits (such as tt)")
    parser.add_argument("--corner", help="standalone run at this corner of the limits")
    parser.add_argument("--sample", type=int, help="standalone mismatch sample, used as the seed")
    parser.add_argument("--config", default=str(LIMITS), metavar="TOML",
                        help="configuration whose corners, with those of the files it includes, a standalone "
                             f"run and --fit-at may name (default {LIMITS})")
    parser.add_argument("--nominal", action="store_true",
                        help="standalone run without mismatch, on the corner's plain model sections")
    parser.add_argument("--set", dest="settings", action="append", default=[], type=setting,
                        metavar="NAME=VALUE", help="rewrite the deck's .param assignment of NAME (repeatable)")
    parser.add_argument("--out", metavar="DIR",
                        help="standalone run folder (default build/trim/CORNER_sample_N or CORNER_nominal)")
    parser.add_argument("--core", metavar="NETLIST",
                        help="standalone ktm_core netlist in place of blocks/ktm_core.spice, such as "
                             "build/extracted/ktm_core_reduced.spice")
    args = parser.parse_args(argv)
    check_arguments(parser, args)
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()

    try:
        template = DeckTemplate(root / args.deck, args.settings)
        fit_corner = corner_table(root, args.fit_at, args.config) if args.fit_at else None
        if args.corner is not None:
            sample = None if args.nominal else args.sample
            workdir = root / args.out if args.out else default_workdir(root, args.corner, sample)
            setup = standalone(environ, root, args.corner, sample, workdir, args.config, args.core)
        else:
            setup = from_signoff(environ, root)
        for name, old, new in template.changes:
            print(f"ktm.trim: {name}={new} replaces {name}={old} in the deck", file=sys.stderr)

        fit_header = setup.header
        if fit_corner:
            text = rewrite_header(setup.header.read_text(), fit_corner, str(setup.header))
            fit_header = setup.workdir / f"header_{args.fit_at}.spice"
            fit_header.write_text(text)

        bench = TrimBench(template, root, setup.netlist, setup.workdir,
                          runner or NgspiceRunner(setup.environ))
        search, fits, confirm = trim(bench, setup.header, fit_header)
        values = figures(search, fits, confirm, held=bool(args.fit_at))
    except (MeasureError, OSError) as error:
        print(f"ktm.trim: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
