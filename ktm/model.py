import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ktm import MeasureError
from ktm import intercept
from ktm import phasor
from ktm import switchlaw
from ktm import trimfit
from ktm.post import RECORD, gain, read_stimulus, read_twotone, window_mean
from ktm.records import read_columns, read_figure, read_wrdata
from ktm.spice import ASSIGNMENT, parse_number, strip_comment
from ktm.trim import LIMITS, NgspiceRunner, check_run, from_signoff, standalone

SOURCE = Path("model/keitrimmixer.va")
DECKS = Path("benches/model")
GAIN_DECK = Path("benches/gain.sp")
TRIMSPAN_DECK = Path("benches/trimspan.sp")
TWOTONE_DECK = DECKS / "twotone.sp"
TRANSISTOR_TWOTONE_DECK = Path("benches/twotone.sp")
FIT_CODES = trimfit.FIT_CODES  # the trim bench's first fit
CS_NETS = ("csp", "csn")
IF_NETS = ("ifp", "ifn")


# Switch fit: currents from 10 uA up to the sweep's end weigh alike in log
SWITCH_FLOOR = 10e-6  # A
QUAD_TONE = 20e-6  # A peak per side
QUAD_TONE_FREQUENCY = 2.405e9
IF_FREQUENCY = 5e6
LO_FREQUENCY = 2.4e9
QUAD_SETTLE, QUAD_WINDOW = 40e-9, 200e-9
QUAD_TOLERANCE = 1e-3  # conversion efficiency, relative
QUAD_ITERATIONS = 8
LO_FIT_TOLERANCE = 0.05  # of the LO across R_lo, that the fitted network may leave unexplained
LO_POINT_PASSES = 3
GATE_TOLERANCE = 0.005  # of the gate LO, between model and transistors, before C_g is refitted
GATE_PASSES = 2
SWITCH_LAWS = ("charge", "velocity", "plain")

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K

HELP = """\
Fits the Verilog-A model of keitrimmixer (model/keitrimmixer.va) from block runs at one corner and
compares its conversion gain with the transistors'. The block runs are: the whole mixer's operating
point, an AC run of ktm_gm through the source with CS held, DC sweeps of ktm_pair and of each switch of
ktm_switches, ktm_load over its 64 codes (the trimspan deck), an LO-driven transient of ktm_quad with a
current tone at CSP and CSN, whose LO phasors give C_lo, R_lo and the gate capacitance and against
which the switches' own CS capacitance is fitted, and, for the charge-based switch law, a sweep of one
switch over gate and drain at three source voltages with its gate capacitance
(benches/model/switch_2d.sp). --switch-law velocity refits that law with velocity saturation on the
switch's current, gds and curvature in drain and source from the same deck's source sweeps, and
--switch-law plain fits the EKV channel of the LO-off sweep instead. --drain-term gives the quad the
drain term that ktm.drainterm fitted at the same corner. The
capacitances of CSP, CSN, IFP and IFN are summed from the ktm_core netlist, and on a flat (extracted)
netlist the block runs leave out the blocks' estimated wire loads. The transistor gain bench
(benches/gain.sp) and the same deck on the model run in the same command, and so do the transistor and
model two-tone runs at the trim's fit codes, from which the mismatch-free null and residual of both are
taken as the trim takes them. Prints gain_err_db, the model's gain_db, transistor_gain_db, the model's
iip3_dbm and its iip2 at the fit codes, null_code and residual_dbm of the model beside
transistor_null_code and transistor_residual_dbm, their differences null_err_codes and residual_err_db,
the slopes of both IM2 lines (lever_nv_per_code and transistor_lever_nv_per_code), and the fitted
parameters. Under signoff the SIGNOFF_* variables give the header, netlist and folder; standalone,
--corner with --sample or --nominal builds them as ktm.trim does, into build/model/."""


# DECKS

def set_params(text, values, source):
    """Give each named top-level .param assignment of a deck a new value; each must occur exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        found = []
        for index, line in enumerate(lines):
            stripped = line.strip()
            if not stripped.lower().startswith(".param"):
                continue
            found += [(index, match) for match in ASSIGNMENT.finditer(strip_comment(line))
                      if match.group(1).lower() == name.lower()]
        if len(found) != 1:
            raise MeasureError(f"{source} assigns .param {name} {len(found)} times, the model fit needs exactly one")
        index, match = found[0]
        line = lines[index]
        lines[index] = line[:match.start(2)] + format_value(value) + line[match.end(2):]
    return "\n".join(lines) + "\n"


def format_value(value):
    return value if isinstance(value, str) else f"{value:.9g}"


def render(root, deck, header, netlist, values=None, osdi=None, blocks=None):
    path = root / deck
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"deck {path} does not exist") from None
    title, _, body = text.partition("\n")
    if not title.strip():
        raise MeasureError(f"deck {path} has no title line")
    body = set_params(body, values or {}, path)
    lines = [title]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines.append(f".include {header}")
    if blocks:
        lines.append(f".include {blocks}")
    lines.append(f".include {netlist}")
    lines.append(body.replace("$ROOT", str(root)))
    return "\n".join(lines)


class Simulator:
    def __init__(self, root, header, netlist, workdir, runner):
        self.root = root
        self.header = header
        self.netlist = netlist
        self.workdir = workdir
        self.runner = runner
        self.blocks = None  # block file that the transistor runs take ahead of the netlist's own

    def run(self, name, deck, values=None, netlist=None, osdi=None, records=()):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in [*records, "ngspice.log"]:
            (folder / stale).unlink(missing_ok=True)
        (folder / "deck.sp").write_text(
            render(self.root, deck, self.header, netlist or self.netlist, values, osdi,
                   None if netlist else self.blocks))
        print(f"ktm.model: {name} in {folder}", file=sys.stderr)
        status, log = self.runner(folder)
        check_run(status, log, folder)
        for record in records:
            if not (folder / record).is_file():
                raise MeasureError(f"{folder} holds no {record}")
        return folder, log


def compile_model(root, workdir):
    source = root / SOURCE
    if not source.is_file():
        raise MeasureError(f"{source} does not exist")
    target = workdir / "keitrimmixer.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("openvaf is not on the PATH") from None
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {source}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


# RECORDS

def sweep(path, names):
    """Columns of a DC sweep written by wrdata, with its swept value as the first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record {path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"record {path} holds fewer than two rows")
    header = lines[0]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise MeasureError(f"record {path}: header {' '.join(header)!r} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(cell) for cell in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"record {path} holds a value that is not a number") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"record {path} has rows that do not match its header or are not finite")
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def core_lines(path):
    """Lines inside .subckt ktm_core, comments stripped."""
    text = Path(path).read_text(errors="replace")
    found = []
    inside = False
    seen = False
    for raw in text.splitlines():
        line = strip_comment(raw).strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ktm_core"
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside:
            found.append(line)
    if not seen:
        raise MeasureError(f"{path} holds no .subckt ktm_core")
    return found


def core_capacitor_lines(path):
    """(name, node, node, value) of every capacitor inside .subckt ktm_core, nodes in lower case."""
    found = []
    for line in core_lines(path):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}: capacitor line {line!r} is garbled")
        try:
            value = parse_number(words[3])
        except ValueError:
            raise MeasureError(f"{path}: capacitor line {line!r} has no value") from None
        found.append((words[0], words[1].lower(), words[2].lower(), value))
    return found


BLOCKS = ("ktm_gm", "ktm_quad", "ktm_load")


def core_is_flat(path):
    """True when .subckt ktm_core instantiates none of the blocks, as an extracted netlist does."""
    for line in core_lines(path):
        words = [word.lower() for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] in BLOCKS:
            return False
    return True


def drawn_blocks(root, workdir):
    """The block files without their estimated wire loads (CW*), written into one file."""
    parts = []
    for block in BLOCKS:
        path = root / "blocks" / f"{block}.spice"
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
        parts += [line for line in path.read_text().splitlines() if not line.upper().startswith("CW")]
    target = workdir / "drawn_blocks.spice"
    target.write_text("* Generated by ktm.model: blocks/ktm_gm, ktm_quad and ktm_load less their CW lines\n"
                      + "\n".join(parts) + "\n")
    return target


def netlist_capacitance(path, nets):
    """Sum of every capacitor inside .subckt ktm_core that touches each net, couplings counted whole."""
    totals = {net: 0.0 for net in nets}
    for _, first, second, value in core_capacitor_lines(path):
        for node in (first, second):
            if node in totals:
                totals[node] += value
    return totals


CORE_PORTS = ("rfp", "rfn", "lop", "lon", "ifp", "ifn", "gb", "lb", "vbp", "t5", "t4", "t3", "t2", "t1", "t0",
              "vdd", "vss")
MODEL_NETS = CORE_PORTS + ("csp", "csn", "xgm_gp", "xgm_gn", "xquad_lcp", "xquad_lcn", "xquad_glp",
                           "xquad_gln")


def core_capacitors(path):
    """Capacitor lines of .subckt ktm_core between nets that the model has, and the total left out."""
    kept, skipped = [], 0.0
    for name, first, second, value in core_capacitor_lines(path):
        if first in MODEL_NETS and second in MODEL_NETS:
            kept.append(f"{name} {first} {second} {value:.6g}")
        else:
            skipped += value
    return kept, skipped


# FITS

PAIR_GATE = np.linspace(-0.04, 0.04, 21)  # V, the deck's inner sweep
PAIR_DRAIN = np.linspace(-0.2, 0.15, 36)  # V, its outer sweep
PAIR_TERMS = {"i0": (0, 0), "g1": (1, 0), "g2": (2, 0), "g3": (3, 0), "go1": (0, 1), "go2": (0, 2),
              "go3": (0, 3), "gx11": (1, 1), "gx12": (1, 2), "gx13": (1, 3), "gx21": (2, 1)}


def fit_pair(gate, current):
    """Polynomial terms of the drain current in the gate excursion u and the drain excursion w."""
    count = len(PAIR_GATE) * len(PAIR_DRAIN)
    if len(gate) != count:
        raise MeasureError(f"the pair sweep holds {len(gate)} points, not {count}")
    if not np.allclose(gate, np.tile(PAIR_GATE, len(PAIR_DRAIN)), atol=1e-6):
        raise MeasureError("the pair sweep's gate steps differ from the fit's grid")
    u = gate
    w = np.repeat(PAIR_DRAIN, len(PAIR_GATE))
    basis = np.column_stack([u ** i * w ** j for i, j in PAIR_TERMS.values()])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    terms = dict(zip(PAIR_TERMS, (float(value) for value in solution)))
    misfit = float(np.max(np.abs(basis @ solution - current)) / np.max(np.abs(current)))
    if not (terms["i0"] > 0 and terms["g1"] > 0):
        raise MeasureError(f"the pair sweep gives i0 = {terms['i0']:.4g} A and g1 = {terms['g1']:.4g} S, "
                           f"not a conducting pair")
    return terms, misfit


def softplus(y):
    return np.where(y > 0, y + np.log1p(np.exp(-np.abs(y))), np.log1p(np.exp(np.minimum(y, 0))))


def ekv(vg, vs, vd, vt, ispec, slope, ut):
    vp = (vg - vt) / slope
    forward = softplus((vp - vs) / (2 * ut))
    reverse = softplus((vp - vd) / (2 * ut))
    return ispec * (forward ** 2 - reverse ** 2)


def fit_switch(vg, current, vs, vd, ut, slope=None, ispec=None):
    """EKV threshold, slope factor and specific current that fit one switch in log."""
    keep = current > SWITCH_FLOOR
    if keep.sum() < 8:
        raise MeasureError(f"the switch sweep holds {keep.sum()} points above {SWITCH_FLOOR:g} A")
    vg, measured = vg[keep], np.log(current[keep])
    slopes = np.array([slope]) if slope else np.arange(1.0, 2.0001, 0.005)
    best = None
    for trial in slopes:
        for vt in np.arange(0.0, 0.9, 0.001):
            shape = np.log(ekv(vg, vs, vd, vt, 1.0, trial, ut))
            scale = math.log(ispec) if ispec else float(np.mean(measured - shape))
            error = float(np.sqrt(np.mean((measured - shape - scale) ** 2)))
            if best is None or error < best[0]:
                best = (error, vt, trial, math.exp(scale))
    error, vt, trial, scale = best
    if error > 0.2:
        raise MeasureError(f"the EKV fit of a switch misses by {error:.3f} in log current")
    return vt, trial, scale, error


def fit_load(rifp, rifn):
    """rl and the imbalance's offset, linear and cubic terms over x = c + 1/2."""
    if len(rifp) != 64 or len(rifn) != 64:
        raise MeasureError(f"the load record holds {len(rifp)} and {len(rifn)} codes, not 64")
    x = np.arange(64) - 32 + 0.5
    mean = (rifp + rifn) / 2
    imbalance = (rifp - rifn) / mean
    basis = np.column_stack([np.ones(64), -x, -x ** 3])
    (dr0, lin, cub), *_ = np.linalg.lstsq(basis, imbalance, rcond=None)
    misfit = float(np.max(np.abs(basis @ np.array([dr0, lin, cub]) - imbalance)))
    if not lin > 0:
        raise MeasureError(f"the load's imbalance does not fall with the code (slope {lin:.4g})")
    return float(np.mean(mean)), float(dr0), float(lin), float(cub), misfit


# MODEL NETLIST

@dataclass
class Model:
    corner: str
    gm: dict = field(default_factory=dict)
    quad: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)

    def netlist(self, quad=None):
        quad = {**self.quad, **(quad or {})}
        cards = [
            f"* Verilog-A model of keitrimmixer at {self.corner}, parameters written by ktm.model from its block runs",
            model_card("ktm_gm_m", "ktm_gm_va", self.gm),
            model_card("ktm_quad_m", "ktm_quad_va", quad),
            model_card("ktm_load_m", "ktm_load_va", self.load),
            ".subckt ktm_gm RFP RFN GB VBP CSP CSN VDD VSS",
            "Ngm RFP RFN GB GP GN CSP CSN VDD VSS ktm_gm_m",
            ".ends ktm_gm",
            ".subckt ktm_quad LOP LON LB CSP CSN IFP IFN VSS",
            "Nquad LOP LON LB LCP LCN GLP GLN CSP CSN IFP IFN VSS ktm_quad_m",
            ".ends ktm_quad",
            ".subckt ktm_load IFP IFN T5 T4 T3 T2 T1 T0 VDD VSS",
            "Nload IFP IFN T5 T4 T3 T2 T1 T0 VDD VSS ktm_load_m",
            ".ends ktm_load",
            "* the core's inner nets keep the drawn names, so the netlist's capacitors sit where they were drawn",
            ".subckt ktm_core RFP RFN LOP LON IFP IFN GB LB VBP T5 T4 T3 T2 T1 T0 VDD VSS",
            "Ngm RFP RFN GB xgm_gp xgm_gn csp csn VDD VSS ktm_gm_m",
            "Nquad LOP LON LB xquad_lcp xquad_lcn xquad_glp xquad_gln csp csn IFP IFN VSS ktm_quad_m",
            "Nload IFP IFN T5 T4 T3 T2 T1 T0 VDD VSS ktm_load_m",
            *self.capacitors,
            ".ends ktm_core",
            "* bias as the transistors set it, the reference current into a resistor of its diode's voltage",
            ".subckt ktm_bias IREF GB LB VBP VDD VSS",
            f"Riref IREF VSS {self.bias['r_iref']:.6g}",
            f"Vgb GB VSS {self.bias['gb']:.9g}",
            f"Vlb LB VSS {self.bias['lb']:.9g}",
            f"Vvbp VBP VSS {self.bias['vbp']:.9g}",
            ".ends ktm_bias",
        ]
        return "\n".join(cards) + "\n"


def model_card(name, module, values):
    body = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} {module} {body}"


# FIT

@dataclass
class Fit:
    model: Model
    figures: list
    eta_transistor: float = 0.0
    eta_model: float = 0.0


@dataclass
class QuadRun:
    conversion: float
    gate_ratio: float  # differential gate LO over port LO, magnitude
    gate_phase_deg: float  # and its phase, negative when the gates lag
    vcs_mean: float
    lop: complex  # LO phasors of the P side: port, C_lo to R_lo node, gate, current into the port
    lcp: complex
    glp: complex
    ilop: complex


def quad_conversion(folder):
    record = folder / "quad_out.txt"
    data = read_columns(record, ("iif", "vg", "vlo", "vcs", "vlop", "vlcp", "vglp", "ilop"))
    window = dict(tset=QUAD_SETTLE, twin=QUAD_WINDOW)
    lo = {name: phasor.tone(data[name], LO_FREQUENCY, **window)
          for name in ("vg", "vlo", "vlop", "vlcp", "vglp", "ilop")}
    if abs(lo["vlo"]) == 0 or abs(lo["ilop"]) == 0:
        raise MeasureError(f"{record} holds no LO at the port")
    transfer = lo["vg"] / lo["vlo"]
    return QuadRun(
        conversion=abs(phasor.tone(data["iif"], IF_FREQUENCY, **window)) / QUAD_TONE,
        gate_ratio=abs(transfer), gate_phase_deg=math.degrees(np.angle(transfer)),
        vcs_mean=float(np.mean(window_mean(data["vcs"], QUAD_SETTLE, QUAD_WINDOW, "vcs"))),
        lop=lo["vlop"], lcp=lo["vlcp"], glp=lo["vglp"], ilop=lo["ilop"])


def fit_lo_network(run, r_lb, frequency=LO_FREQUENCY):
    """C_lo, R_lo and R_lo's own capacitance at its C_lo end, from one side's LO phasors.

    With I the LO current into the port, w = 2 pi f_LO and R_lb from the C_lo to R_lo node to LB,
    which carries no LO:
      I = j w c_lo (V_lop - V_lcp)
      V_lcp - V_glp = r_lo (I - V_lcp / r_lb - j w c_rlo V_lcp)
    The second is linear in r_lo and q = r_lo c_rlo, and its real and imaginary parts give both.
    """
    omega = 2 * math.pi * frequency
    drop = run.lop - run.lcp
    if abs(drop) == 0:
        raise MeasureError("the quad run shows no LO across C_lo")
    if not r_lb > 0:
        raise MeasureError(f"R_lb of {r_lb:.4g} ohm is not a resistor")
    c_lo = (run.ilop / drop).imag / omega
    across = run.lcp - run.glp
    through = run.ilop - run.lcp / r_lb
    shunt = -1j * omega * run.lcp
    matrix = np.array([[through.real, shunt.real], [through.imag, shunt.imag]])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(through) * abs(shunt):
        raise MeasureError("the quad run's LO current through R_lo is in quadrature with the C_lo to "
                           "R_lo node, so R_lo and its own capacitance cannot be told apart")
    r_lo, charge = np.linalg.solve(matrix, [across.real, across.imag])
    c_rlo = charge / r_lo if r_lo else 0.0

    # R_lo's own capacitance cannot be negative. A fit below zero, which the rppd's capacitance spread
    # along its body and the gate's harmonics can give, refits R_lo alone by least squares.
    if c_rlo < 0:
        r_lo, c_rlo = (across * through.conjugate()).real / abs(through) ** 2, 0.0
    if not (c_lo > 0 and r_lo > 0):
        raise MeasureError(f"the quad run gives C_lo = {c_lo:.4g} F and R_lo = {r_lo:.4g} ohm, "
                           f"not a series capacitor and resistor")
    misfit = abs(across - r_lo * through - r_lo * c_rlo * shunt) / abs(across)
    if misfit > LO_FIT_TOLERANCE:
        raise MeasureError(f"the quad run's LO phasors leave {misfit:.1%} of the LO across R_lo unexplained "
                           f"by R_lo = {r_lo:.4g} ohm and a capacitance of {c_rlo:.4g} F at its C_lo end")
    return float(c_lo), float(r_lo), float(c_rlo)


def fit_gate_capacitance(c_lo, r_lo, c_rlo, r_lb, gate_ratio, frequency=LO_FREQUENCY):
    """c_g at which the model's gate network passes the measured share of the port LO to the gates.

    From the port through C_lo (Z_c), c_rlo and R_lb to ground at the C_lo to R_lo node
    (Y_r = j w c_rlo + 1/r_lb) and R_lo into the gate admittance Y_g = j w c_g:
      V_lo / V_g = a + b Y_g,  a = 1 + Z_c Y_r,  b = r_lo a + Z_c
    so |A + B c_g| = 1 / gate_ratio with A = a and B = j w b, a quadratic in c_g whose larger root
    is taken.
    """
    if not 0 < gate_ratio < 1:
        raise MeasureError(f"the gate LO is {gate_ratio:.4g} of the port's, not a share of it")
    omega = 2 * math.pi * frequency
    z_c = 1 / (1j * omega * c_lo)
    a = 1 + z_c * (1j * omega * c_rlo + 1 / r_lb)
    b = r_lo * a + z_c
    big_a, big_b = a, 1j * omega * b
    half = (big_a * big_b.conjugate()).real
    square = abs(big_b) ** 2
    discriminant = half ** 2 - square * (abs(big_a) ** 2 - gate_ratio ** -2)
    c_g = (-half + math.sqrt(discriminant)) / square if discriminant >= 0 else -1.0
    if not c_g >= 0:
        raise MeasureError(f"no gate capacitance gives the gate LO ratio {gate_ratio:.4g} through "
                           f"C_lo = {c_lo:.4g} F and R_lo = {r_lo:.4g} ohm")
    return c_g


def fit(sim, root, corner, temperature, osdi, switch_law="charge"):
    if switch_law not in SWITCH_LAWS:
        raise MeasureError(f"switch law {switch_law!r} is not one of {', '.join(SWITCH_LAWS)}")
    model = Model(corner)
    figures = []
    ut = BOLTZMANN_OVER_Q * (temperature + 273.15)

    # A flat (extracted) core holds the drawn wiring as its own capacitors, which the model core copies.
    # The block runs then leave out the blocks' wire estimates, or the model would carry both.
    if core_is_flat(sim.netlist):
        sim.blocks = drawn_blocks(root, sim.workdir)

    # Operating point of the whole mixer
    _, log = sim.run("op", DECKS / "mixer_op.sp")
    point = {name: read_figure(log, name, "mixer operating point") for name in
             ("gb_v", "lb_v", "vbp_v", "vcs_v", "vif_v", "idd_a", "vdd_v")}

    # Load over its codes
    folder, _ = sim.run("load", TRIMSPAN_DECK, records=("trimspan_codes.txt",))
    words, data = sweep(folder / "trimspan_codes.txt", ["rifp_code", "rifn_code"])
    if not np.array_equal(words, np.arange(64)):
        raise MeasureError(f"{folder / 'trimspan_codes.txt'} does not hold the words 0 to 63 in order")
    rl, dr0, lin, cub, load_misfit = fit_load(data["rifp_code"], data["rifn_code"])

    # The LO rectifies the switches' gate swing and lifts CS well above its LO-off operating point, and
    # the pair's current, the load's drop and V_IF follow. The transconductor is taken where they
    # settle, found by quad runs with the IF held at the load's drop.
    wiring = netlist_capacitance(sim.netlist, CS_NETS + IF_NETS)
    c_cs_wire = sum(wiring[net] for net in CS_NETS) / 2
    c_if_wire = sum(wiring[net] for net in IF_NETS) / 2
    vcs_lo, vif_lo = point["vcs_v"], point["vif_v"]
    for step in range(LO_POINT_PASSES):
        gm_ac, sides = transconductor(sim, point["gb_v"], vcs_lo)
        vif_lo = point["vdd_v"] - rl * (gm_ac["isw_p_a"] + gm_ac["isw_n_a"]) / 2
        values = quad_values(gm_ac, point, vcs_lo, vif_lo, c_cs_wire)
        folder, _ = sim.run(f"quad_point_{step}", DECKS / "quad_conv.sp", values, records=("quad_out.txt",))
        vcs_lo = quad_conversion(folder).vcs_mean
    gm_ac, sides = transconductor(sim, point["gb_v"], vcs_lo)
    vif_lo = point["vdd_v"] - rl * (gm_ac["isw_p_a"] + gm_ac["isw_n_a"]) / 2
    terms = {side: sides[side][0] for side in sides}
    pair_misfit = max(sides[side][1] for side in sides)
    g1 = (terms["p"]["g1"] + terms["n"]["g1"]) / 2
    k_rf = gm_ac["gt_mag_s"] / g1
    bleed = ((terms["p"]["i0"] - gm_ac["isw_p_a"]) + (terms["n"]["i0"] - gm_ac["isw_n_a"])) / 2
    go1 = (terms["p"]["go1"] + terms["n"]["go1"]) / 2

    # Switch DC sweeps, one EKV slope and specific current, a threshold each
    folder, _ = sim.run("switch_dc", DECKS / "switch_dc.sp", {"vcs": point["vcs_v"], "vif": point["vif_v"]},
                        records=("switch_glp.txt", "switch_gln.txt"))
    gate_p, glp = sweep(folder / "switch_glp.txt", ["m3", "m6"])
    gate_n, gln = sweep(folder / "switch_gln.txt", ["m4", "m5"])
    currents = {"m3": (gate_p, glp["m3"]), "m4": (gate_n, gln["m4"]),
                "m5": (gate_n, gln["m5"]), "m6": (gate_p, glp["m6"])}
    mean_current = sum(current for _, current in currents.values()) / 4
    _, slope, ispec, _ = fit_switch(gate_p, mean_current, point["vcs_v"], point["vif_v"], ut)
    thresholds = {}
    misfit = 0.0
    for name, (gate, current) in currents.items():
        vt, _, _, error = fit_switch(gate, current, point["vcs_v"], point["vif_v"], ut, slope, ispec)
        thresholds[name] = vt
        misfit = max(misfit, error)

    model.bias = {"gb": point["gb_v"], "lb": point["lb_v"], "vbp": point["vbp_v"], "r_iref": 1e4}
    model.gm = {
        "c_rf": gm_ac["c_rf_f"], "c_in": gm_ac["c_in_f"] - gm_ac["c_gd_f"], "c_gd": gm_ac["c_gd_f"],
        "r_g": gm_ac["r_g_ohm"], "vgb": point["gb_v"],
        "v_cs": vcs_lo, "k_rf": k_rf,
        **{f"{name}{side}": terms[side][name] for side in ("p", "n") for name in ("i0", "g1", "g2", "g3")},
        **{name: (terms["p"][name] + terms["n"][name]) / 2
           for name in ("go1", "go2", "go3", "gx11", "gx12", "gx13", "gx21")},
        "i_bleed": bleed, "g_bleed": max(gm_ac["g_out_s"] - go1, 0.0),
        "c_out": gm_ac["c_drain_f"] - gm_ac["c_gd_f"],
    }
    model.load = {"rl": rl, "trim_lin": lin, "trim_cub": cub, "dr0": dr0, "c_if": 0.0}
    model.capacitors, left_out = core_capacitors(sim.netlist)

    # Quad conversion: transistors first, then the model's with c_sw fitted to it. The LO network
    # comes from the same run, so R_lo and C_lo follow the passive corner.
    values = quad_values(gm_ac, point, vcs_lo, vif_lo, c_cs_wire)
    folder, _ = sim.run("quad_tran", DECKS / "quad_conv.sp", values, records=("quad_out.txt",))
    quad = quad_conversion(folder)
    eta, vcs_final = quad.conversion, quad.vcs_mean
    r_lb = gm_ac["r_g_ohm"]  # the same rppd as R_g
    c_lo, r_lo, c_rlo = fit_lo_network(quad, r_lb)
    c_gate = fit_gate_capacitance(c_lo, r_lo, c_rlo, r_lb, quad.gate_ratio)
    model.quad = {"c_lo": c_lo, "r_lo": r_lo, "c_rlo": c_rlo, "c_g": c_gate, "r_lb": r_lb, "i_spec": ispec,
                  "n_slope": slope, "vt3": thresholds["m3"], "vt4": thresholds["m4"], "vt5": thresholds["m5"],
                  "vt6": thresholds["m6"], "c_sw": 0.0}
    law_figures = []
    if switch_law in ("charge", "velocity"):
        switches, law_figures = charge_switches(sim, folder, vcs_lo, vif_lo, point, currents, ut,
                                                curvature=switch_law == "velocity")
        model.quad.update(switches)
        model.quad["c_g"] = c_gate - model.quad.pop("c_channel")
        if model.quad["c_g"] < 0:
            raise MeasureError(f"the switch channels carry more than the gate network's {c_gate * 1e15:.4g} fF")

    # The gate network's C_g holds the channels' share at the LO fundamental only, so a model gate LO
    # that still misses the transistors' moves the linear C_g by the difference and refits c_sw.
    for gate_pass in range(GATE_PASSES):
        c_sw, quad_model = fit_switch_capacitance(sim, model, values, eta, osdi, f"quad_model_{gate_pass}")
        model.quad["c_sw"] = c_sw
        if abs(quad_model.gate_ratio / quad.gate_ratio - 1) < GATE_TOLERANCE or gate_pass == GATE_PASSES - 1:
            break
        model.quad["c_g"] += c_gate - fit_gate_capacitance(c_lo, r_lo, c_rlo, r_lb, quad_model.gate_ratio)
        if model.quad["c_g"] < 0:
            raise MeasureError("the model's gate LO needs a negative linear gate capacitance")
    eta_model = quad_model.conversion
    c_g = model.quad["c_g"]
    slope, ispec = model.quad["n_slope"], model.quad["i_spec"]
    thresholds = {name: model.quad[f"vt{name[1]}"] for name in thresholds}

    figures += [
        ("g1_ms", g1 * 1e3), ("g2_ma_per_v2", (terms["p"]["g2"] + terms["n"]["g2"]) / 2 * 1e3),
        ("g3_ma_per_v3", (terms["p"]["g3"] + terms["n"]["g3"]) / 2 * 1e3), ("k_rf", k_rf),
        ("gx11_ms_per_v", model.gm["gx11"] * 1e3), ("pair_fit_err_pct", pair_misfit * 100),
        ("i_pair_ma", (terms["p"]["i0"] + terms["n"]["i0"]) / 2 * 1e3), ("i_bleed_ma", bleed * 1e3),
        ("c_rf_pf", gm_ac["c_rf_f"] * 1e12), ("c_in_ff", gm_ac["c_in_f"] * 1e15),
        ("c_gd_ff", gm_ac["c_gd_f"] * 1e15),
        ("r_g_kohm", gm_ac["r_g_ohm"] / 1e3), ("g_out_ms", gm_ac["g_out_s"] * 1e3),
        ("c_out_ff", model.gm["c_out"] * 1e15), ("c_cs_wire_ff", c_cs_wire * 1e15),
        ("core_capacitors", len(model.capacitors)), ("c_left_out_ff", left_out * 1e15),
        ("c_if_wire_ff", c_if_wire * 1e15), ("c_lo_pf", c_lo * 1e12), ("r_lo_ohm", r_lo),
        ("c_rlo_ff", c_rlo * 1e15), ("c_g_ff", c_g * 1e15), ("c_gate_ff", c_gate * 1e15),
        ("lo_gate_ratio", quad.gate_ratio),
        ("lo_gate_ratio_model", quad_model.gate_ratio), ("lo_gate_phase_deg", quad.gate_phase_deg),
        ("lo_gate_phase_model_deg", quad_model.gate_phase_deg),
        ("switch_ispec_ma", ispec * 1e3), ("switch_slope", slope),
        ("switch_vt_v", sum(thresholds.values()) / 4), ("switch_fit_log_err", misfit),
        ("c_sw_ff", c_sw * 1e15), ("quad_eta_transistor", eta), ("quad_eta_model", eta_model),
        ("rl_ohm", rl), ("trim_lin_pct", lin * 100), ("trim_cub_ppm", cub * 1e6), ("dr0_pct", dr0 * 100),
        ("load_fit_err_pct", load_misfit * 100), ("vcs_v", point["vcs_v"]), ("vcs_lo_v", vcs_lo),
        ("vcs_lo_shift_mv", (vcs_final - vcs_lo) * 1e3), ("vif_v", point["vif_v"]), ("vif_lo_v", vif_lo),
    ] + law_figures
    return Fit(model, figures, eta, eta_model)


def charge_switches(sim, quad_folder, vcs, vif, point, currents, ut, curvature=False):
    """The charge-based switch law from the 2D sweep of M3 with the source at the CS voltage that the
    LO sets, thresholds of M4 to M6 offset from M3's by the LO-off sweeps, and the capacitance that the
    channels and overlaps of one gate's two switches show the LO fundamental (c_channel)."""
    waves = read_columns(quad_folder / "quad_out.txt", ("vglp", "vcs"))
    start = int(round(QUAD_SETTLE / waves["vglp"].step))
    region = switchlaw.visited(waves["vglp"].values[start:], waves["vcs"].values[start:], vif)
    folder, _ = sim.run("switch_2d", DECKS / "switch_2d.sp", {"vcs": vcs},
                        records=switchlaw.DC_RECORDS + switchlaw.SOURCE_RECORDS + (switchlaw.CAP_RECORD,))
    sweeps = switchlaw.read_sweeps(folder)
    law, log_error, gds_error = switchlaw.fit_law(sweeps, region, ut)
    curvature_figures = []
    if curvature:
        law, misfits = switchlaw.fit_curvature(law, switchlaw.read_source_sweeps(folder), region, ut)
        log_error, gds_error = switchlaw.residuals(law, sweeps, region, ut)[1:]
        curvature_figures = [("switch_vsat", law.vsat)] + [
            (f"switch_{name}_err_src", value) for name, value in
            zip(("log", "gds", "drain_curvature", "source_curvature"), misfits)]
    charge, cap_error = switchlaw.fit_charge(law, switchlaw.read_capacitance(folder), vcs, ut, region)

    # Each switch's offset from M3 in the LO-off sweeps, at that sweep's own source and drain
    offsets = {}
    threshold_error = 0.0
    for name, (gate, current) in currents.items():
        offsets[name], error = switchlaw.fit_threshold(law, gate, current, point["vcs_v"], point["vif_v"], ut)
        threshold_error = max(threshold_error, error)
    thresholds = {name: law.vt + offsets[name] - offsets["m3"] for name in offsets}

    # The CS nodes ripple alike at twice the LO, so CSP's waveform stands for both sources
    def fundamental(samples):
        return phasor.tone(replace(waves["vglp"], values=samples), LO_FREQUENCY, QUAD_SETTLE, QUAD_WINDOW)

    c_lo_switch, c_lo_loss = switchlaw.lo_capacitance(law, charge, waves["vglp"].values, waves["vcs"].values,
                                                      vif, ut, fundamental)
    switches = {"i_spec": law.ispec, "n_slope": law.slope, "sigma": law.sigma, "lambda": law.lam,
                "theta": law.theta, "vsat": law.vsat, "c_ch": charge.c_ch, "c_ov": charge.c_ov,
                **{f"vt{name[1]}": value for name, value in thresholds.items()},
                "c_channel": 2 * c_lo_switch}
    figures = [
        ("switch_sigma", law.sigma), ("switch_lambda_per_v", law.lam), ("switch_log_err_2d", log_error),
        ("switch_gds_err_pct", gds_error * 100), ("switch_cap_err_ff", cap_error * 1e15),
        ("switch_vt_offset_err", threshold_error), ("c_ch_ff", charge.c_ch * 1e15),
        ("c_ov_ff", charge.c_ov * 1e15), ("c_gb_ff", charge.c_gb * 1e15),
        ("c_channel_ff", 2 * c_lo_switch * 1e15), ("c_channel_loss_ff", 2 * c_lo_loss * 1e15),
        ("lo_gate_min_v", region.gate[0]), ("lo_gate_max_v", region.gate[1]),
        ("lo_vds_min_v", region.drain[0]), ("lo_vds_max_v", region.drain[1]),
    ] + curvature_figures
    return switches, figures


def transconductor(sim, gb, vcs):
    """AC run through the source and DC sweeps of the pair, with CS held at vcs."""
    tag = f"{vcs * 1e3:.0f}mv"
    _, log = sim.run(f"gm_ac_{tag}", DECKS / "gm_ac.sp", {"vcs": vcs})
    gm_ac = {name: read_figure(log, name, "transconductor AC run") for name in
             ("isw_p_a", "isw_n_a", "c_rf_f", "c_in_f", "gt_mag_s", "r_g_ohm", "c_out_f", "c_drain_f",
              "g_out_s", "c_gd_f")}
    folder, _ = sim.run(f"pair_dc_{tag}", DECKS / "pair_dc.sp", {"vgb": gb, "vcs": vcs},
                        records=("pair_p.txt", "pair_n.txt"))
    sides = {}
    for side in ("p", "n"):
        gate, data = sweep(folder / f"pair_{side}.txt", [f"id{side}"])
        sides[side] = fit_pair(gate, -data[f"id{side}"])
    return gm_ac, sides


def quad_values(gm_ac, point, vcs, vif, c_cs_wire):
    return {"isw": (gm_ac["isw_p_a"] + gm_ac["isw_n_a"]) / 2, "itone": QUAD_TONE,
            "ftone": QUAD_TONE_FREQUENCY, "vcs": vcs, "vif": vif, "vlb": point["lb_v"],
            "c_cs": gm_ac["c_out_f"] + c_cs_wire, "g_out": max(gm_ac["g_out_s"], 1e-9)}


def fit_switch_capacitance(sim, model, values, target, osdi, name="quad_model"):
    """c_sw at which the model's quad converts as the transistors' does, by secant on its log, and its run."""

    runs = {}

    def efficiency(c_sw, step):
        netlist = sim.workdir / f"{name}_{step}.spice"
        netlist.write_text(model.netlist({"c_sw": c_sw}))
        folder, _ = sim.run(f"{name}_{step}", DECKS / "quad_conv.sp", values, netlist=netlist,
                            osdi=osdi, records=("quad_out.txt",))
        runs[c_sw] = quad_conversion(folder)
        return runs[c_sw].conversion

    low, eta_low = 0.0, efficiency(0.0, 0)
    if eta_low <= target:
        return 0.0, runs[0.0]
    high = 100e-15
    eta_high = efficiency(high, 1)
    step = 2
    while eta_high > target and step < QUAD_ITERATIONS:
        low, eta_low = high, eta_high
        high *= 3
        eta_high = efficiency(high, step)
        step += 1
    while step < 2 * QUAD_ITERATIONS:
        guess = low + (high - low) * math.log(eta_low / target) / math.log(eta_low / eta_high)
        eta_guess = efficiency(guess, step)
        step += 1
        if abs(eta_guess / target - 1) < QUAD_TOLERANCE:
            return guess, runs[guess]
        if eta_guess > target:
            low, eta_low = guess, eta_guess
        else:
            high, eta_high = guess, eta_guess
    raise MeasureError(f"the switch capacitance fit did not reach the quad's conversion {target:.5g} "
                       f"within {step} model runs")


# COMPARISON

def gain_of(folder, deck):
    stimulus = read_stimulus(deck, "gain")
    return gain(stimulus, read_wrdata(folder / RECORD))


def compare(sim, root, fitted, osdi, codes=FIT_CODES, twotone=True):
    netlist = sim.workdir / "model.spice"
    netlist.write_text(fitted.model.netlist())
    if not twotone:
        folder, _ = sim.run("gain_transistor", GAIN_DECK, records=(RECORD,))
        transistor = gain_of(folder, folder / "deck.sp")
        folder, _ = sim.run("gain_model", GAIN_DECK, netlist=netlist, osdi=osdi, records=(RECORD,))
        model = gain_of(folder, folder / "deck.sp")
        return [("gain_err_db", abs(model - transistor)), ("gain_db", model), ("transistor_gain_db", transistor)]

    # The transistors' two-tone runs at the fit codes take longest, so they start first
    with ThreadPoolExecutor(2) as pool:
        transistor_runs = [pool.submit(transistor_twotone, sim, code, f"twotone_transistor_{role}")
                           for role, code in zip(("lo", "hi"), codes)]
        folder, _ = sim.run("gain_transistor", GAIN_DECK, records=(RECORD,))
        transistor = gain_of(folder, folder / "deck.sp")
        folder, _ = sim.run("gain_model", GAIN_DECK, netlist=netlist, osdi=osdi, records=(RECORD,))
        model = gain_of(folder, folder / "deck.sp")
        model_runs = [model_twotone(sim, netlist, osdi, code, f"twotone_model_{role}")
                      for role, code in zip(("lo", "hi"), codes)]
        transistor_runs = [run.result() for run in transistor_runs]

    figures = [("gain_err_db", abs(model - transistor)), ("gain_db", model), ("transistor_gain_db", transistor)]
    figures += [("iip3_dbm", model_runs[0].iip3_dbm), ("iip2_fit_lo_dbm", model_runs[0].iip2_dbm),
                ("iip2_fit_hi_dbm", model_runs[1].iip2_dbm)]
    own = intercept.trim_line(codes, model_runs)
    theirs = intercept.trim_line(codes, transistor_runs)
    figures += [("null_code", own[1]), ("residual_dbm", own[2]),
                ("transistor_null_code", theirs[1]), ("transistor_residual_dbm", theirs[2]),
                ("null_err_codes", abs(own[1] - theirs[1])), ("residual_err_db", abs(own[2] - theirs[2])),
                ("lever_nv_per_code", abs(own[0].b) * 1e9), ("transistor_lever_nv_per_code", abs(theirs[0].b) * 1e9)]
    return figures


def null_and_residual(codes, runs):
    """The trim's mismatch-free null and its out-of-phase residual as IIP2, from runs at the fit codes:
    the figures of the trim's first fit (ktm.trim), p(c) = a + b c through the two IM2 phasors."""
    _, null, residual = intercept.trim_line(codes, runs)
    return null, residual


def transistor_twotone(sim, code, name):
    """The transistor two-tone bench at one code, on the netlist alone as the trim runs it."""
    folder, _ = sim.run(name, TRANSISTOR_TWOTONE_DECK, {"code": code}, netlist=sim.netlist,
                        records=(RECORD, "out_lo_reversed.txt"))
    return read_twotone(folder, folder / "deck.sp")


def model_twotone(sim, netlist, osdi, code, name, values=None):
    folder, _ = sim.run(name, TWOTONE_DECK, {"code": code, **(values or {})}, netlist=netlist, osdi=osdi,
                        records=(RECORD, "out_lo_reversed.txt"))
    return read_twotone(folder, folder / "deck.sp")


# MAIN

def corner_temperature(environ, corner):
    if environ.get("SIGNOFF_TEMP"):
        return float(environ["SIGNOFF_TEMP"])
    return float(corner["temp"])


def signoff_setup(environ, root):
    """Run folder, temperature and corner name of a command bench under signoff."""
    setup = from_signoff(environ, root)
    if not environ.get("SIGNOFF_TEMP"):
        raise MeasureError("environment lacks SIGNOFF_TEMP")
    return setup, float(environ["SIGNOFF_TEMP"]), environ.get("SIGNOFF_CORNER", "signoff")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.model", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="standalone run at this corner of the limits")
    parser.add_argument("--sample", type=int, help="standalone mismatch sample, used as the seed")
    parser.add_argument("--nominal", action="store_true", help="standalone run without mismatch")
    parser.add_argument("--core", metavar="NETLIST", help="standalone ktm_core netlist, such as "
                        "build/extracted/ktm_core_reduced.spice")
    parser.add_argument("--out", metavar="DIR", help="standalone run folder")
    parser.add_argument("--record", metavar="CSV", help="also write the figures to this CSV, named as a record")
    parser.add_argument("--run", default="", help="words naming the run in the record, such as the commit")
    parser.add_argument("--gain-only", action="store_true",
                        help="compare the gain alone, without the two-tone runs of the null and residual comparison")
    parser.add_argument("--switch-law", choices=SWITCH_LAWS, default="charge",
                        help="charge-based switch law from the 2D sweep (default), the same law refitted on the "
                        "switch's curvature (velocity) or the plain EKV channel")
    parser.add_argument("--drain-term", metavar="CSV", help="record of ktm.drainterm at the same corner, whose "
                        "drain_k3 and drain_k5 the quad then carries")
    args = parser.parse_args(argv)
    if (args.corner is None) != (args.sample is None and not args.nominal):
        if args.corner is None:
            parser.error("--sample and --nominal need --corner")
    if args.corner is not None and (args.sample is None) == (not args.nominal):
        parser.error("--corner needs exactly one of --sample and --nominal")
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()

    try:
        if args.corner is not None:
            from ktm.trim import corner_table
            corner = corner_table(root, args.corner, LIMITS)
            run = "nominal" if args.nominal else f"sample_{args.sample}"
            workdir = root / (args.out or f"build/model/{args.corner}_{run}")
            setup = standalone(environ, root, args.corner, None if args.nominal else args.sample, workdir,
                               LIMITS, args.core)
            temperature = float(corner["temp"])
            name = args.corner
        else:
            setup, temperature, name = signoff_setup(environ, root)
        osdi = compile_model(root, setup.workdir)
        sim = Simulator(root, setup.header, setup.netlist, setup.workdir, NgspiceRunner(setup.environ, "ktm.model"))
        term = {}
        if args.drain_term:
            from ktm.drainterm import read_term
            term = read_term(root / args.drain_term)
        fitted = fit(sim, root, name, temperature, osdi, args.switch_law)
        fitted.model.quad.update(term)
        figures = compare(sim, root, fitted, osdi, twotone=not args.gain_only) + fitted.figures
        figures += list(term.items())
    except (MeasureError, OSError, ValueError) as error:
        print(f"ktm.model: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    if args.record:
        from ktm.records import core_name, write_csv
        command = "python3 -m ktm.model " + " ".join(argv if argv is not None else sys.argv[1:])
        sample = "no mismatch" if args.nominal or args.corner is None else f"mismatch sample {args.sample}"
        comments = [f"Generated by {command}; gain_err_db, transistor_gain_db and the block figures come from "
                    f"transistor runs, the rest from the Verilog-A model",
                    f"Corner {name}, {sample}, {core_name(args.core)}{', ' + args.run if args.run else ''}"]
        write_csv(args.record, comments, ["name", "value"], [[key, f"{value:.6g}"] for key, value in figures])
    return 0


if __name__ == "__main__":
    sys.exit(main())
