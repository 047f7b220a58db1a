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
from ktm import phasor
from ktm import trimfit
from ktm.records import Waveform, blob_name, core_name, read_columns, write_csv
from ktm.spice import deck_params
from ktm.trim import LIMITS, NgspiceRunner, child_cpu_seconds, corner_table, standalone

DECK = Path("benches/quad_alone.sp")
LEAK_DECK = Path("benches/quad_leak.sp")  # tone and LO-frequency currents that gm_leak.sp measured at tt
RECORD = "out.txt"
LO_REVERSED_RECORD = "out_lo_reversed.txt"
COLUMNS = ("vif", "vifc", "vcsp", "vcsn")
QUADS = ("transistor", "model")
CODES = trimfit.FIT_CODES
# Four phases a quarter apart keep a term in exp(2j phl), second order in the LO-frequency current, out
# of the fitted sinusoid, where three a third apart would alias it onto exp(-j phl)
PHASES = (0.0, 90.0, 180.0, 270.0)  # degrees, at the first code
CM_CURRENT = 4e-6  # A at each CS node, about the IM2 common mode that reaches the mixer's IF
IF_FREQUENCY = 5e6
FIT_QUAD_RUN = "quad_tran"  # ktm.model's transistor quad transient, whose deck holds the fit's CS bias
IF_LOADS = {"trim": 0, "resistors": 1, "held": 2}  # the deck's ifload
HOLD_RESISTANCE = 51.0  # ohm each side, a tenth of the load
HOLD_OFFSET = 3.37e-3  # V, the IF DC offset of the held runs, +- this
NULL_CONTRAST = 0.5  # least over largest LO term over the phase, above which it has no null to speak of

# Relative, except the null angle in degrees
AGREEMENT = {"cm_lever": 0.10, "tone_lever": 0.10, "null_angle": 2.0, "cs_ripple_2lo": 0.10, "drain_lever": 0.10}

HELP = """\
Runs ktm_quad alone on ktm_load (benches/quad_alone.sp) with the pair's DC tail, CS admittance and the
LB of ktm_bias, at the operating point that ktm.model's fit finds with the LO on, and prints five
figures for the transistor quad or the Verilog-A quad of the same fit:
  cm_lever                 IF differential at 5 MHz per 5 MHz common-mode current at CS and per ohm
                           of R(IFP) - R(IFN), from codes %d and %+d (dimensionless, 1 for ideal switches)
  tone_lever_nv_per_code   5 MHz IM2 at the IF per code with the differential tones at CS
  null_angle_deg           phase of the LO-frequency CS current at which its part of the IM2 nulls,
                           from a sinusoid fitted through %d phases at code %d
  cs_ripple_2lo_mv         4.8 GHz amplitude at CSP (and cs_cm_ripple_2lo_mv of the CS common mode)
  drain_lever_na_per_mv    5 MHz difference current into the IF per mV of IF DC offset with the tones at
                           CS, the IF held by %g ohm a side at offsets of +-%g mV; the difference
                           current is the current from the holding sources into IFP less that into IFN
and beside them tone_lever_ideal_nv_per_code, the tone lever with ktm_load replaced by two resistors
of the fitted rl and R(IFP) - R(IFN) of each code.
The tone and LO-frequency currents are those of benches/quad_leak.sp at every corner. Each run is
made twice, the second time with the LO and the LO-frequency current reversed, and the figures come
from the half sum of the two records, as the two-tone bench's do. The held runs follow the
quad's own tone run at code %d, whose IF DC sets the holding sources. --compare runs
both quads on one fit and prints each figure's difference against its agreement. --floor adds runs
with every signal but the LO off, whose 5 MHz reading is the window's settling floor. --post reads
the run folders of an earlier run. Under signoff the SIGNOFF_* variables give the header, netlist and
folder; standalone, --corner builds them without mismatch as ktm.trim does, into build/quadalone/."""


# RUN PLAN

@dataclass(frozen=True)
class Bias:
    idc: float  # A, each side
    vcs: float
    gcs: float
    ccs: float
    vif: float  # the fit's IF with the LO on, for comparison
    load: dict


def bias_from_fit(fit_folder, load):
    """The CS bias of the fit's own transistor quad transient, and the fitted load law."""
    deck = Path(fit_folder) / FIT_QUAD_RUN / "deck.sp"
    values = deck_params(deck, ("isw", "vcs", "vif", "c_cs", "g_out"))
    if not (values["isw"] > 0 and values["c_cs"] >= 0 and values["g_out"] > 0):
        raise MeasureError(f"{deck} gives isw {values['isw']:.4g} A, c_cs {values['c_cs']:.4g} F and g_out "
                           f"{values['g_out']:.4g} S, which bias no quad")
    return Bias(values["isw"], values["vcs"], values["g_out"], values["c_cs"], values["vif"], dict(load))


def load_difference(load, code):
    """R(IFP) - R(IFN) of the fitted load law at a code."""
    trimfit.check_code(code)
    x = code + 0.5
    return load["rl"] * (load["dr0"] - load["trim_lin"] * x - load["trim_cub"] * x ** 3)


def leak_currents(root):
    values = deck_params(root / LEAK_DECK, ("it", "pht", "ilo"))
    if not (values["it"] > 0 and values["ilo"] > 0):
        raise MeasureError(f"{root / LEAK_DECK} gives tones of {values['it']:.4g} A and an LO-frequency "
                           f"current of {values['ilo']:.4g} A")
    return values


def run_values(bias, leak, code, it=0.0, icm=0.0, ilo=0.0, phl=0.0, load="trim", **extra):
    return {"idc": bias.idc, "vcs": bias.vcs, "gcs": bias.gcs, "ccs": bias.ccs, "pht": leak["pht"],
            "code": code, "rdiff": load_difference(bias.load, code), "it": it, "icm": icm, "ilo": ilo,
            "phl": phl, "ifload": IF_LOADS[load], "rl": bias.load["rl"], **extra}


def plan(bias, leak, floor=False):
    """(name, deck values) of every run of one quad but the held ones, which follow its tone run."""
    runs = [(f"cm_{code:+d}", run_values(bias, leak, code, icm=CM_CURRENT)) for code in CODES]
    runs += [(f"tone_{code:+d}", run_values(bias, leak, code, it=leak["it"])) for code in CODES]
    runs += [(f"phase_{phase:03.0f}", run_values(bias, leak, CODES[0], it=leak["it"], ilo=leak["ilo"], phl=phase))
             for phase in PHASES]
    runs += [(f"ideal_{code:+d}", run_values(bias, leak, code, it=leak["it"], load="resistors")) for code in CODES]
    if floor:
        runs += [(f"floor_{code:+d}", run_values(bias, leak, code)) for code in CODES]
    return runs


def hold_source(bias, tone):
    """Source voltage that, behind HOLD_RESISTANCE, puts the IF DC where the trim load put it in a tone run.

    Each side is taken to carry the DC tail. Holding the IF lifts CS to about V_CS, where the CS
    conductance carries next to nothing.
    """
    if not 0 < tone.if_dc < 2:
        raise MeasureError(f"{tone.folder}: the IF DC of {tone.if_dc:.4g} V gives no point to hold the IF at")
    return tone.if_dc + bias.idc * HOLD_RESISTANCE


def held_plan(bias, leak, tone):
    """The two held runs, at IF offsets of -HOLD_OFFSET and +HOLD_OFFSET around the tone run's IF DC."""
    vhold = hold_source(bias, tone)
    return [(f"held_{offset * 1e3:+.2f}mv",
             run_values(bias, leak, tone.code, it=leak["it"], load="held", rhold=HOLD_RESISTANCE, vhold=vhold,
                        vofs=offset))
            for offset in (-HOLD_OFFSET, HOLD_OFFSET)]


# POST

@dataclass(frozen=True)
class Reading:
    folder: Path
    code: int
    rdiff: float
    it: float
    icm: float
    ilo: float
    phl: float
    if5: complex  # differential IF at 5 MHz, V peak against the deck's sources, LO-even part
    ifc5: complex
    if5_lo_odd: complex  # the part that the LO reversal removes
    csp_2lo: float
    cscm_2lo: float
    if_dc: float
    cs_dc: float
    ifload: int = IF_LOADS["trim"]
    vofs: float = 0.0  # V, the holding sources' offset
    rhold: float = 0.0
    if_dc_diff: float = 0.0  # V, DC of V(IFP) - V(IFN)

    @property
    def role(self):
        if self.ifload != IF_LOADS["trim"]:
            if self.it > 0 and self.icm == 0 and self.ilo == 0:
                return "ideal" if self.ifload == IF_LOADS["resistors"] else "held"
            raise MeasureError(f"{self.folder}: icm {self.icm:g}, it {self.it:g} and ilo {self.ilo:g} A "
                               f"match no run of the bench on IF load {self.ifload}")
        if self.icm > 0 and self.it == 0 and self.ilo == 0:
            return "cm"
        if self.it > 0 and self.icm == 0:
            return "phase" if self.ilo > 0 else "tone"
        if self.it == 0 and self.icm == 0 and self.ilo == 0:
            return "floor"
        raise MeasureError(f"{self.folder}: icm {self.icm:g}, it {self.it:g} and ilo {self.ilo:g} A "
                           f"match no run of the bench")


def read_run(folder):
    folder = Path(folder)
    deck = folder / "deck.sp"
    values = deck_params(deck, ("code", "rdiff", "it", "icm", "ilo", "phl", "tset", "twin", "flo", "fcm", "ifload",
                                "rhold", "vofs"))
    if values["code"] != round(values["code"]):
        raise MeasureError(f"{deck}: code {values['code']:g} is not a whole number")
    if values["ifload"] not in IF_LOADS.values():
        raise MeasureError(f"{deck}: ifload {values['ifload']:g} is none of the deck's IF loads")
    if values["ifload"] == IF_LOADS["held"] and not values["rhold"] > 0:
        raise MeasureError(f"{deck}: the IF is held through {values['rhold']:g} ohm")
    if min(values["it"], values["icm"], values["ilo"]) < 0:
        raise MeasureError(f"{deck}: a signal current is negative")
    if values["fcm"] != IF_FREQUENCY:
        raise MeasureError(f"{deck}: fcm is {values['fcm']:g} Hz, and the common-mode lever is read at 5 MHz")
    if values["twin"] * IF_FREQUENCY < 1 - phasor.GRID_TOLERANCE:
        raise MeasureError(f"{deck}: the window of {values['twin']:g} s holds no period of 5 MHz")
    window = dict(tset=values["tset"], twin=values["twin"])
    normal = read_columns(folder / RECORD, COLUMNS)
    mirrored = read_columns(folder / LO_REVERSED_RECORD, COLUMNS)
    phasor.check_pair(normal["vif"], mirrored["vif"])
    for data in (normal, mirrored):
        data["vcs"] = Waveform(data["vcsp"].step, (data["vcsp"].values + data["vcsn"].values) / 2)

    def parts(name, frequency):
        first, second = (phasor.tone(data[name], frequency, **window) for data in (normal, mirrored))
        return (first + second) / 2, (first - second) / 2

    def mean(name):
        return float(np.mean([np.mean(window_values(data[name], **window)) for data in (normal, mirrored)]))

    if5, if5_lo_odd = parts("vif", IF_FREQUENCY)
    ripple = 2 * values["flo"]
    return Reading(
        folder=folder, code=int(round(values["code"])), rdiff=values["rdiff"], it=values["it"],
        icm=values["icm"], ilo=values["ilo"], phl=values["phl"], if5=if5, ifc5=parts("vifc", IF_FREQUENCY)[0],
        if5_lo_odd=if5_lo_odd, csp_2lo=abs(parts("vcsp", ripple)[0]), cscm_2lo=abs(parts("vcs", ripple)[0]),
        if_dc=mean("vifc"), cs_dc=mean("vcs"), ifload=int(values["ifload"]), vofs=values["vofs"],
        rhold=values["rhold"], if_dc_diff=mean("vif"))


def window_values(waveform, tset, twin):
    start = phasor.whole(tset / waveform.step, "settling time in steps")
    count = phasor.whole(twin / waveform.step, "window in steps")
    return waveform.values[start:start + count]


def pair_of(readings, role):
    """The readings of one role at the two codes, lowest code first."""
    found = sorted((reading for reading in readings if reading.role == role), key=lambda reading: reading.code)
    if len(found) != 2 or found[0].code == found[1].code:
        codes = ", ".join(str(reading.code) for reading in found) or "none"
        raise MeasureError(f"the {role} runs need two codes, and the folders hold {codes}")
    return found


def cm_lever(low, high):
    """IF differential per common-mode current and per ohm of load imbalance, as a complex ratio.

    A common-mode sink current i at each CS node draws i more through each side of the load, so ideal
    switches give V(IFP) - V(IFN) = -i (R(IFP) - R(IFN)) and a lever of 1.
    """
    if low.icm != high.icm:
        raise MeasureError(f"the common-mode runs use {low.icm:g} and {high.icm:g} A")
    step = high.rdiff - low.rdiff
    if step == 0:
        raise MeasureError(f"codes {low.code} and {high.code} give the same load imbalance")
    return -(high.if5 - low.if5) / (low.icm * step)


def tone_lever(low, high):
    if low.it != high.it:
        raise MeasureError(f"the tone runs use {low.it:g} and {high.it:g} A")
    return (high.if5 - low.if5) / (high.code - low.code)


def held_pair(readings):
    """The two held runs, lowest source offset first."""
    found = sorted((reading for reading in readings if reading.role == "held"), key=lambda reading: reading.vofs)
    if len(found) != 2 or found[0].vofs == found[1].vofs:
        offsets = ", ".join(f"{reading.vofs * 1e3:+.3g} mV" for reading in found) or "none"
        raise MeasureError(f"the held runs need two offsets, and the folders hold {offsets}")
    return found


def difference_current(reading):
    """5 MHz current from the holding source into IFP less that into IFN, A peak.

    The sources are DC, so it is -(V(IFP) - V(IFN)) / rhold at 5 MHz.
    """
    return -reading.if5 / reading.rhold


def drain_lever(low, high):
    """Change of the 5 MHz difference current per volt of the IF DC offset read between two held runs."""
    if low.it != high.it:
        raise MeasureError(f"the held runs use {low.it:g} and {high.it:g} A")
    if low.rhold != high.rhold:
        raise MeasureError(f"the held runs hold the IF through {low.rhold:g} and {high.rhold:g} ohm")
    step = high.if_dc_diff - low.if_dc_diff
    if not step * (high.vofs - low.vofs) > 0:
        raise MeasureError(f"the IF DC offsets read {low.if_dc_diff * 1e3:.4g} and {high.if_dc_diff * 1e3:.4g} mV "
                           f"for sources {low.vofs * 1e3:.4g} and {high.vofs * 1e3:.4g} mV apart")
    return (difference_current(high) - difference_current(low)) / step


@dataclass(frozen=True)
class LoTerm:
    base: complex  # IM2 without the LO-frequency current
    forward: complex  # coefficient of exp(j phl)
    backward: complex  # coefficient of exp(-j phl)

    def at(self, degrees):
        angle = np.radians(degrees)
        return self.base + self.forward * np.exp(1j * angle) + self.backward * np.exp(-1j * angle)

    @property
    def null_deg(self):
        """Phase at which the LO term, forward e^(j phl) + backward e^(-j phl), is least, in [0, 180)."""
        angle = (cmath.phase(self.backward) - cmath.phase(self.forward) - math.pi) / 2
        return math.degrees(angle) % 180.0

    @property
    def contrast(self):
        """Least over largest magnitude of the LO term over the phase."""
        big, small = abs(self.forward) + abs(self.backward), abs(abs(self.forward) - abs(self.backward))
        return small / big

    def im2_null(self):
        """Phase in [0, 360) at which the whole IM2 is least, and that least magnitude."""
        grid = np.arange(0.0, 360.0, 0.05)
        magnitude = np.abs(self.at(grid))
        index = int(np.argmin(magnitude))
        return float(grid[index]), float(magnitude[index])


def fit_lo_term(phases, products):
    """IM2 against the phase of the LO-frequency current, P = P0 + A e^(j phl) + B e^(-j phl), which
    holds while the IM2 is first order in that current, by least squares. Three phases determine it,
    and the largest misfit of a fourth or more is returned with it."""
    angles = np.radians(np.asarray(phases, dtype=float))
    distinct = {round(float(angle) % (2 * math.pi), 9) for angle in angles}
    if len(distinct) < 3:
        raise MeasureError(f"the phase runs hold {len(distinct)} distinct phases, and the fit needs three")
    matrix = np.column_stack([np.ones(len(angles)), np.exp(1j * angles), np.exp(-1j * angles)])
    if np.linalg.cond(matrix) > 1e3:
        raise MeasureError(f"phases {', '.join(f'{p:g}' for p in phases)} lie too close to fit a sinusoid")
    products = np.asarray(products, dtype=complex)
    solution, *_ = np.linalg.lstsq(matrix, products, rcond=None)
    term = LoTerm(*(complex(value) for value in solution))
    misfit = float(np.max(np.abs(matrix @ solution - products)))
    if abs(term.forward) + abs(term.backward) == 0:
        raise MeasureError("the IM2 does not change with the phase of the LO-frequency current")
    if term.contrast > NULL_CONTRAST:
        raise MeasureError(f"the LO term changes by less than {1 / NULL_CONTRAST:.0f}:1 over the phase "
                           f"(contrast {term.contrast:.3f}), so it has no null angle")
    return term, misfit


def quad_figures(readings):
    """Figures of one quad from its readings, raw phasors in nV."""
    if not readings:
        raise MeasureError("no run folders to read")
    figures = []

    def raw(name, value):
        figures.extend([(f"{name}_re_nv", value.real * 1e9), (f"{name}_im_nv", value.imag * 1e9)])

    low, high = pair_of(readings, "cm")
    lever = cm_lever(low, high)
    figures += [("cm_lever", abs(lever)), ("cm_lever_phase_deg", math.degrees(cmath.phase(lever)))]

    tone_low, tone_high = pair_of(readings, "tone")
    slope = tone_lever(tone_low, tone_high)
    figures += [("tone_lever_nv_per_code", abs(slope) * 1e9),
                ("tone_lever_phase_deg", math.degrees(cmath.phase(slope)))]

    ideal_low, ideal_high = pair_of(readings, "ideal")
    ideal = tone_lever(ideal_low, ideal_high)
    figures += [("tone_lever_ideal_nv_per_code", abs(ideal) * 1e9),
                ("tone_lever_ideal_phase_deg", math.degrees(cmath.phase(ideal)))]

    # Line through the two held runs, and its current at zero offset against half its change
    held_low, held_high = held_pair(readings)
    drain = drain_lever(held_low, held_high)
    intercept = difference_current(held_low) - drain * held_low.if_dc_diff
    half_change = abs(drain * (held_high.if_dc_diff - held_low.if_dc_diff)) / 2
    figures += [("drain_lever_na_per_mv", abs(drain) * 1e6),
                ("drain_lever_phase_deg", math.degrees(cmath.phase(drain))),
                ("drain_intercept_share", abs(intercept) / half_change)]

    swept = sorted((reading for reading in readings if reading.role == "phase"), key=lambda reading: reading.phl)
    codes = {reading.code for reading in swept}
    if len(codes) > 1:
        raise MeasureError(f"the phase runs are at codes {sorted(codes)}, not one")
    term, misfit = fit_lo_term([reading.phl for reading in swept], [reading.if5 for reading in swept])
    base = next((reading for reading in (tone_low, tone_high) if reading.code in codes), None)
    if base is None or base.it != swept[0].it:
        raise MeasureError("no tone run at the phase runs' code and tone current checks the sinusoid's base")
    largest = max(abs(reading.if5) for reading in swept)
    im2_null, im2_least = term.im2_null()
    figures += [("null_angle_deg", term.null_deg), ("null_contrast", term.contrast),
                ("null_fit_misfit", misfit / largest), ("null_base_shift", abs(term.base - base.if5) / largest),
                ("im2_null_deg", im2_null), ("im2_least_nv", im2_least * 1e9), ("im2_largest_nv", largest * 1e9)]

    figures += [("cs_ripple_2lo_mv", tone_low.csp_2lo * 1e3), ("cs_cm_ripple_2lo_mv", tone_low.cscm_2lo * 1e3),
                ("if_dc_v", tone_low.if_dc), ("cs_dc_v", tone_low.cs_dc),
                ("ideal_if_dc_v", ideal_low.if_dc), ("held_if_dc_v", (held_low.if_dc + held_high.if_dc) / 2)]
    figures += [(f"held_offset_{name}_mv", reading.if_dc_diff * 1e3)
                for name, reading in (("low", held_low), ("high", held_high))]

    for reading in (low, high):
        raw(f"cm_if5_{reading.code:+d}", reading.if5)
        raw(f"cm_ifc5_{reading.code:+d}", reading.ifc5)
    for reading in (tone_low, tone_high):
        raw(f"tone_if5_{reading.code:+d}", reading.if5)
        raw(f"tone_ifc5_{reading.code:+d}", reading.ifc5)
    for reading in swept:
        raw(f"phase_if5_{reading.phl:03.0f}", reading.if5)
    for reading in (ideal_low, ideal_high):
        raw(f"ideal_if5_{reading.code:+d}", reading.if5)
    for name, reading in (("low", held_low), ("high", held_high)):
        raw(f"held_if5_{name}", reading.if5)
    raw("lo_term_forward", term.forward)
    raw("lo_term_backward", term.backward)

    figures.append(("lo_odd_if5_largest_nv", max(abs(reading.if5_lo_odd) for reading in readings) * 1e9))

    floors = sorted((reading for reading in readings if reading.role == "floor"), key=lambda reading: reading.code)
    for reading in floors:
        raw(f"floor_if5_{reading.code:+d}", reading.if5)
    if len(floors) == 2:
        figures.append(("floor_nv_per_code", abs(floors[1].if5 - floors[0].if5) / (floors[1].code - floors[0].code)
                        * 1e9))
    return figures


def compare_figures(transistor, model):
    """Each figure's difference, model against transistors, and whether it meets its agreement."""
    ours, theirs = dict(model), dict(transistor)

    def phasor_of(figures, name, size):
        return cmath.rect(figures[size], math.radians(figures[f"{name}_phase_deg"]))

    def lever_error(name, size):
        return abs(phasor_of(ours, name, size) / phasor_of(theirs, name, size) - 1)

    differences = {
        "cm_lever": lever_error("cm_lever", "cm_lever"),
        "tone_lever": lever_error("tone_lever", "tone_lever_nv_per_code"),
        "null_angle": abs((ours["null_angle_deg"] - theirs["null_angle_deg"] + 90.0) % 180.0 - 90.0),
        "cs_ripple_2lo": abs(ours["cs_ripple_2lo_mv"] / theirs["cs_ripple_2lo_mv"] - 1),
        "drain_lever": lever_error("drain_lever", "drain_lever_na_per_mv"),
    }
    figures = []
    for name, value in differences.items():
        unit = "_deg" if name == "null_angle" else ""
        figures += [(f"{name}_err{unit}", value), (f"{name}_agrees", int(value <= AGREEMENT[name]))]
    figures.append(("figures_agreeing", sum(int(value <= AGREEMENT[name]) for name, value in differences.items())))

    # Shown beside the drain lever, not judged
    figures.append(("tone_lever_ideal_err", lever_error("tone_lever_ideal", "tone_lever_ideal_nv_per_code")))
    return figures


def post(workdir, quads=QUADS):
    """Figures of the quads whose run folders lie under workdir/QUAD, and their comparison."""
    workdir = Path(workdir)
    found = {}
    for quad in quads:
        folder = workdir / quad
        if folder.is_dir():
            runs = sorted(path for path in folder.iterdir() if (path / "deck.sp").is_file())
            found[quad] = quad_figures([read_run(path) for path in runs])
    if not found:
        raise MeasureError(f"{workdir} holds no {' or '.join(quads)} run folders")
    figures = [(f"{quad}_{name}", value) for quad, values in found.items() for name, value in values]
    if len(found) == 2:
        figures += compare_figures(found["transistor"], found["model"])
    return figures


# SIMULATION

def quad_netlist(model, path):
    """ktm_quad as the fitted Verilog-A quad alone: its subcircuit from the model netlist and the one
    model card that the subcircuit names."""
    lines = model.netlist().splitlines()
    block, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "ktm_quad":
            inside = True
        if inside:
            block.append(line)
        if inside and words and words[0].lower() == ".ends":
            break
    if not block or block[-1].split()[0].lower() != ".ends":
        raise MeasureError("the model netlist holds no complete .subckt ktm_quad")
    names = {line.split()[-1].lower() for line in block[1:-1] if line[:1].lower() == "n"}
    cards = [line for line in lines if line.lower().startswith(".model ") and line.split()[1].lower() in names]
    if len(cards) != len(names):
        raise MeasureError(f"the model netlist lacks a card for {', '.join(sorted(names))}")
    path.write_text(f"* Generated by ktm.quadalone: ktm_quad of the Verilog-A model at {model.corner}, "
                    f"parameters from ktm.model's fit\n" + "\n".join(cards + block) + "\n")
    return path


def run_quads(root, setup, corner, temperature, quads, jobs, floor, switch_law="charge", term=None):
    osdi = modelfit.compile_model(root, setup.workdir)
    runner = NgspiceRunner(setup.environ, "ktm.quadalone")
    fit_sim = modelfit.Simulator(root, setup.header, setup.netlist, setup.workdir / "fit", runner)
    fit_sim.workdir.mkdir(parents=True, exist_ok=True)
    fitted = modelfit.fit(fit_sim, root, corner, temperature, osdi, switch_law)
    fitted.model.quad.update(term or {})
    bias = bias_from_fit(fit_sim.workdir, fitted.model.load)
    leak = leak_currents(root)
    runs = plan(bias, leak, floor)

    # Every quad run of this call is made afresh, so no folder of an earlier one is read
    simulators = {}
    for quad in quads:
        folder = setup.workdir / quad
        if folder.is_dir():
            for stale in folder.iterdir():
                if (stale / "deck.sp").is_file():
                    (stale / "deck.sp").unlink()
        simulators[quad] = modelfit.Simulator(root, setup.header, setup.netlist, folder, runner)
        simulators[quad].blocks = fit_sim.blocks
    netlist = quad_netlist(fitted.model, setup.workdir / "quad_model.spice") if "model" in quads else None

    def submit(pool, quad, name, values):
        extra = {"netlist": netlist, "osdi": osdi} if quad == "model" else {}
        return pool.submit(simulators[quad].run, name, DECK, values, records=(RECORD, LO_REVERSED_RECORD), **extra)

    # The held runs wait for their quad's tone run, while the pool works through the rest
    with ThreadPoolExecutor(jobs) as pool:
        pending = {(quad, name): submit(pool, quad, name, values) for name, values in runs for quad in quads}
        try:
            for quad in quads:
                folder, _ = pending[(quad, f"tone_{CODES[0]:+d}")].result()
                for name, values in held_plan(bias, leak, read_run(folder)):
                    pending[(quad, name)] = submit(pool, quad, name, values)
            for job in pending.values():
                job.result()
        except BaseException:
            for job in pending.values():
                job.cancel()
            raise

    figures = [("bias_idc_ma", bias.idc * 1e3), ("bias_vcs_v", bias.vcs), ("bias_ccs_ff", bias.ccs * 1e15),
               ("bias_gcs_ms", bias.gcs * 1e3), ("bias_vif_fit_v", bias.vif)]
    figures += [(f"quad_param_{name}", value) for name, value in fitted.model.quad.items()]
    return figures + post(setup.workdir, quads)


# MAIN

def format_figure(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python3 -m ktm.quadalone", description=HELP % (*CODES, len(PHASES), CODES[0], HOLD_RESISTANCE, HOLD_OFFSET * 1e3, CODES[0]),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--quad", choices=QUADS, help="run one quad")
    mode.add_argument("--compare", action="store_true", help="run both quads on one fit and compare them")
    mode.add_argument("--post", metavar="DIR", help="read the run folders under DIR/transistor and DIR/model")
    parser.add_argument("--corner", help="standalone run at this corner of the limits, without mismatch")
    parser.add_argument("--core", metavar="NETLIST", help="standalone ktm_core netlist, such as "
                        "build/extracted/ktm_core_reduced.spice (default blocks/ktm_core.spice)")
    parser.add_argument("--out", metavar="DIR", help="standalone run folder (default build/quadalone/CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side (default 2)")
    parser.add_argument("--floor", action="store_true", help="also run with every signal but the LO off")
    parser.add_argument("--record", metavar="CSV", help="also write the figures to this CSV, named as a record")
    parser.add_argument("--run", default="", help="words naming the run in the record, such as the commit")
    parser.add_argument("--switch-law", choices=modelfit.SWITCH_LAWS, default="charge", help="switch law of the fit")
    parser.add_argument("--drain-term", metavar="CSV", help="record of ktm.drainterm at the same corner, whose "
                        "drain_k3 and drain_k5 the model quad then carries")
    args = parser.parse_args(argv)
    if args.post and (args.corner or args.core or args.out or args.floor):
        parser.error("--post reads folders and takes no --corner, --core, --out or --floor")
    if args.corner is None and (args.core or args.out):
        parser.error("--core and --out are for standalone runs; under signoff SIGNOFF_NETLIST and SIGNOFF_DIR give them")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    environ = dict(os.environ if environ is None else environ)
    root = Path.cwd().resolve()
    start = time.monotonic()
    before = child_cpu_seconds()
    source = root / modelfit.SOURCE
    law = f"{modelfit.SOURCE} as blob {blob_name(source)}" if source.is_file() else f"no {modelfit.SOURCE}"
    law += f" and ktm/model.py as blob {blob_name(modelfit.__file__)}"

    try:
        if args.post:
            figures = post(args.post)
            name = "read from " + args.post
        else:
            quads = QUADS if args.compare else (args.quad,)
            if args.corner is not None:
                corner = corner_table(root, args.corner, LIMITS)
                workdir = root / (args.out or f"build/quadalone/{args.corner}")
                setup = standalone(environ, root, args.corner, None, workdir, LIMITS, args.core)
                temperature, name = float(corner["temp"]), args.corner
            else:
                setup, temperature, name = modelfit.signoff_setup(environ, root)
            term = {}
            if args.drain_term:
                from ktm.drainterm import read_term
                term = read_term(root / args.drain_term)
            figures = run_quads(root, setup, name, temperature, quads, args.jobs, args.floor, args.switch_law, term)
    except (MeasureError, OSError, ValueError) as error:
        print(f"ktm.quadalone: {error}", file=sys.stderr)
        return 1

    cpu, wall = child_cpu_seconds() - before, time.monotonic() - start
    for figure, value in figures:
        print(format_figure(figure, value))
    if not args.post:
        print(f"ktm.quadalone: {cpu:.0f} s CPU in ngspice and openvaf, {wall:.0f} s wall", file=sys.stderr)
    if args.record:
        command = "python3 -m ktm.quadalone " + " ".join(argv if argv is not None else sys.argv[1:])
        comments = [f"Generated by {command}; transistor_* from ktm_quad's schematic (less its wire "
                    f"estimates when the core is flat), model_* from the Verilog-A ktm_quad_va of ktm.model's fit "
                    f"at the same corner",
                    f"Corner {name}, no mismatch, fit on {core_name(args.core)}"
                    f"{', ' + args.run if args.run else ''}, {law}, switch law {args.switch_law}"
                    f"{', drain term from ' + args.drain_term if args.drain_term else ', no drain term'}; "
                    f"{cpu:.0f} s CPU, {wall:.0f} s wall"]
        write_csv(args.record, comments, ["name", "value"],
                  [[figure, str(value) if isinstance(value, int) else f"{value:.6g}"] for figure, value in figures])
    return 0


if __name__ == "__main__":
    sys.exit(main())
