import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ktm import MeasureError

DC_RECORDS = ("switch_2d_0.txt", "switch_2d_1.txt", "switch_2d_2.txt")
SOURCE_RECORDS = tuple(f"switch_src_{index}.txt" for index in range(9))
CAP_RECORD = "switch_2d_cap.txt"
DC_COLUMNS = ("vgate", "vdrain", "vsource", "id")
CAP_COLUMNS = ("cgate", "cdrain", "cgg", "csg", "cdg")

LOG_FLOOR = 1e-6  # A, a thousandth of the tail current, below which the switch counts as off
GDS_FLOOR = 10e-6  # A, below which gds is too small to fit in relative terms
THRESHOLD_FLOOR = 10e-6  # A, of the LO-off sweeps that give each switch's threshold
OUTSIDE_WEIGHT = 0.1  # of a point the LO does not visit
VISIT_MARGIN = 0.05  # V, around the gate and drain ranges the LO visits
FIT_ITERATIONS = 60
LOG_LIMIT = 0.2  # rms of log current beyond which the fit has failed
CURVATURE_LIMIT = 0.6  # rms of the curvature misfits, over their mean size, beyond which the fit has failed
DRAIN_FLOOR, DRAIN_WIDTH = 0.2, 0.05  # the drain factor's floor and the softplus width, as in the Verilog-A law


# LAW

@dataclass(frozen=True)
class Law:
    vt: float  # V
    slope: float  # n
    ispec: float  # A
    sigma: float = 0.0  # drain term of the pinch-off voltage
    lam: float = 0.0  # 1/V, channel-length modulation
    theta: float = 0.0  # mobility loss over the summed normalised charges
    vsat: float = 0.0  # velocity saturation over the normalised charge difference


@dataclass(frozen=True)
class Charge:
    c_ch: float  # F, gate-to-channel capacitance in strong inversion
    c_ov: float  # F, overlap to source and to drain, each
    c_gb: float  # F, the linear rest from gate to bulk


@dataclass(frozen=True)
class Region:
    """Gate voltage and drain-source voltage ranges that the LO visits."""
    gate: tuple
    drain: tuple


def softplus(y):
    return np.where(y > 0, y + np.log1p(np.exp(-np.abs(y))), np.log1p(np.exp(np.minimum(y, 0))))


def pinchoff(law, vg, vs, vd):
    return (vg - law.vt + law.sigma * (vd - vs)) / law.slope


def normalised(law, vg, vs, vd, ut):
    """Forward and reverse currents F((vp - v)/Ut) with F(x) = ln^2(1 + e^(x/2)), and charges q, i = q^2 + q."""
    vp = pinchoff(law, vg, vs, vd)
    forward = softplus((vp - vs) / (2 * ut)) ** 2
    reverse = softplus((vp - vd) / (2 * ut)) ** 2
    return forward, reverse, charge_of(forward), charge_of(reverse)


def charge_of(i):
    # 2 i / (sqrt(1 + 4 i) + 1) equals (sqrt(1 + 4 i) - 1) / 2 and keeps its digits at small i
    return 2 * i / (np.sqrt(1 + 4 * i) + 1)


def drain_factor(m):
    """m held above DRAIN_FLOOR by a softplus, so that a negative lam never turns the channel around."""
    return DRAIN_FLOOR + DRAIN_WIDTH * softplus((m - DRAIN_FLOOR) / DRAIN_WIDTH)


def current(law, vg, vs, vd, ut):
    """I = i_spec (i_f - i_r) m / (sqrt(1 + (vsat (q_f - q_r))^2) + theta (q_f + q_r)), m = 1 + lam (vd - vs)."""
    forward, reverse, q_f, q_r = normalised(law, vg, vs, vd, ut)
    return (law.ispec * (forward - reverse) * drain_factor(1 + law.lam * (vd - vs))
            / (np.sqrt(1 + (law.vsat * (q_f - q_r)) ** 2) + law.theta * (q_f + q_r)))


def channel_charges(law, vg, vs, vd, ut):
    """Inversion charge and its Ward-Dutton source and drain parts, per farad of c_ch (volts).

    With x = q + 1/2 for the forward and reverse charges:
      Q_c = n Ut (4/3 (x_f^2 + x_f x_r + x_r^2) / (x_f + x_r) - 1)
      Q_s = n Ut (4/15 (3 x_f^3 + 6 x_f^2 x_r + 4 x_f x_r^2 + 2 x_r^3) / (x_f + x_r)^2 - 1/2)
      Q_d = Q_c - Q_s
    The gate holds Q_c / n of it, the bulk the rest.
    """
    _, _, q_f, q_r = normalised(law, vg, vs, vd, ut)
    x_f, x_r = q_f + 0.5, q_r + 0.5
    total = law.slope * ut * (4 / 3 * (x_f ** 2 + x_f * x_r + x_r ** 2) / (x_f + x_r) - 1)
    source = law.slope * ut * (4 / 15 * (3 * x_f ** 3 + 6 * x_f ** 2 * x_r + 4 * x_f * x_r ** 2 + 2 * x_r ** 3)
                               / (x_f + x_r) ** 2 - 0.5)
    return total, source, total - source


def gate_transcapacitances(law, vg, vs, vd, ut, step=1e-4):
    """d(Q_c / n)/dV_G, dQ_s/dV_G and dQ_d/dV_G per farad of c_ch."""
    upper = channel_charges(law, vg + step, vs, vd, ut)
    lower = channel_charges(law, vg - step, vs, vd, ut)
    total, source, drain = ((high - low) / (2 * step) for high, low in zip(upper, lower))
    return total / law.slope, source, drain


def capacitances(law, charge, vg, vs, vd, ut):
    gate, source, drain = gate_transcapacitances(law, vg, vs, vd, ut)
    return (charge.c_ch * gate + 2 * charge.c_ov + charge.c_gb,
            charge.c_ch * source + charge.c_ov,
            charge.c_ch * drain + charge.c_ov)


# RECORDS

def read_table(path, columns):
    """Named columns of a wrdata record whose first column is its scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record {path} does not exist")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"record {path} holds fewer than two rows")
    header = rows[0]
    missing = [name for name in columns if name not in header[1:]]
    if missing:
        raise MeasureError(f"record {path}: header {' '.join(header)!r} lacks {', '.join(missing)}")
    if any(len(row) != len(header) for row in rows[1:]):
        raise MeasureError(f"record {path} has rows that do not match its header")
    try:
        table = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"record {path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"record {path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in columns}


@dataclass
class Sweep:
    """Drain current on a grid of gate (inner) and drain (outer) voltage, one source voltage."""
    gate: np.ndarray  # V, one per column
    drain: np.ndarray  # V, one per row
    source: float  # V
    current: np.ndarray  # A, rows of drain, columns of gate

    def gds(self):
        return np.gradient(self.current, self.drain, axis=0)


def grid(data, path):
    """Sweep from the flat columns of one record, checked to be a full grid at one source voltage."""
    gate, drain, source, measured = (data[name] for name in DC_COLUMNS)
    gates = np.unique(np.round(gate, 9))
    drains = np.unique(np.round(drain, 9))
    if len(gates) < 8 or len(drains) < 4 or len(gates) * len(drains) != len(gate):
        raise MeasureError(f"record {path} holds {len(gate)} points, not a grid of gate and drain voltages")
    shape = (len(drains), len(gates))
    if (not np.allclose(gate.reshape(shape), gates[None, :], atol=1e-6)
            or not np.allclose(drain.reshape(shape), drains[:, None], atol=1e-6)):
        raise MeasureError(f"record {path} is not ordered gate inside, drain outside")
    if np.ptp(source) > 1e-6:
        raise MeasureError(f"record {path} holds more than one source voltage")
    return Sweep(gates, drains, float(source[0]), measured.reshape(shape))


def read_sweeps(folder):
    return [grid(read_table(Path(folder) / name, DC_COLUMNS), Path(folder) / name) for name in DC_RECORDS]


def read_capacitance(folder):
    path = Path(folder) / CAP_RECORD
    data = read_table(path, CAP_COLUMNS)
    if np.any(data["cgg"] <= 0):
        raise MeasureError(f"record {path} holds a gate capacitance that is not positive")
    return data


# FIT

def weights(sweep, region):
    """1 where the LO takes the switch, OUTSIDE_WEIGHT elsewhere."""
    vds = sweep.drain[:, None] - sweep.source
    inside = ((sweep.gate[None, :] >= region.gate[0] - VISIT_MARGIN)
              & (sweep.gate[None, :] <= region.gate[1] + VISIT_MARGIN)
              & (vds >= region.drain[0] - VISIT_MARGIN) & (vds <= region.drain[1] + VISIT_MARGIN))
    return np.where(inside, 1.0, OUTSIDE_WEIGHT)


def model_sweep(law, sweep, ut):
    vg = sweep.gate[None, :]
    vd = sweep.drain[:, None]
    return current(law, vg, sweep.source, vd, ut)


def residuals(law, sweeps, region, ut):
    """Weighted log-current and relative-gds errors, and their weighted rms each."""
    logs, gdss, log_weights, gds_weights = [], [], [], []
    for sweep in sweeps:
        weight = weights(sweep, region)
        modelled = model_sweep(law, sweep, ut)
        gds_measured = sweep.gds()
        gds_modelled = np.gradient(modelled, sweep.drain, axis=0)
        on = sweep.current > LOG_FLOOR
        with np.errstate(divide="ignore", invalid="ignore"):
            log_error = np.log(np.where(modelled > 0, modelled, np.nan) / sweep.current)
        log_error = np.where(on, log_error, 0.0)
        conducting = (sweep.current > GDS_FLOOR) & (gds_measured > 0)
        gds_error = np.where(conducting, (gds_modelled - gds_measured) / np.where(conducting, gds_measured, 1), 0.0)
        logs.append((np.sqrt(weight) * log_error)[on])
        gdss.append((np.sqrt(weight) * gds_error)[conducting])
        log_weights.append(weight[on])
        gds_weights.append(weight[conducting])
    logs, gdss = np.concatenate(logs), np.concatenate(gdss)
    log_rms = math.sqrt(np.sum(logs ** 2) / np.sum(np.concatenate(log_weights)))
    gds_rms = math.sqrt(np.sum(gdss ** 2) / np.sum(np.concatenate(gds_weights)))
    return np.concatenate([logs, gdss]), log_rms, gds_rms


# A free theta fits below zero, a mobility that rises with inversion and divides by zero near a 1.9 V
# gate, so it is held at zero. lam fits below zero and stands for velocity saturation.
FREE = ("vt", "slope", "ispec", "sigma", "lam")


def to_vector(law, free):
    return np.array([math.log(law.ispec) if name == "ispec" else getattr(law, name) for name in free])


def from_vector(law, free, vector):
    values = {name: (math.exp(value) if name == "ispec" else float(value)) for name, value in zip(free, vector)}
    return replace(law, **values)


def start(sweeps, region, ut):
    """Threshold, slope and specific current on a coarse grid, without drain terms."""
    best = None
    for slope in np.arange(1.05, 1.6, 0.05):
        for vt in np.arange(0.1, 0.6, 0.01):
            shape = Law(vt, slope, 1.0)
            logs = []
            for sweep in sweeps:
                modelled = model_sweep(shape, sweep, ut)
                on = (sweep.current > LOG_FLOOR) & (weights(sweep, region) == 1) & (modelled > 0)
                logs.append(np.log(sweep.current[on] / modelled[on]))
            logs = np.concatenate(logs)
            if len(logs) < 8:
                continue
            scale = float(np.mean(logs))
            error = float(np.sqrt(np.mean((logs - scale) ** 2)))
            if best is None or error < best[0]:
                best = (error, Law(float(vt), float(slope), math.exp(scale)))
    if best is None:
        raise MeasureError("the switch sweeps hold too few conducting points where the LO takes the switch")
    return best[1]


def fit_law(sweeps, region, ut, free=FREE, law=None):
    """Least squares of the law on log current and relative gds by Levenberg-Marquardt, numerical Jacobian."""
    law = levenberg(law or start(sweeps, region, ut), free, lambda trial: residuals(trial, sweeps, region, ut)[0])
    _, log_rms, gds_rms = residuals(law, sweeps, region, ut)
    if not log_rms < LOG_LIMIT:
        raise MeasureError(f"the switch law misses the 2D sweep by {log_rms:.3f} in log current")
    return law, log_rms, gds_rms


# CURVATURE FIT

@dataclass
class SourceSweeps:
    """Drain current on a grid of drain (rows of the records), gate and source voltage."""
    gate: np.ndarray  # V
    source: np.ndarray  # V
    drain: np.ndarray  # V, one per record
    current: np.ndarray  # A, [drain, gate, source]


def read_source_sweeps(folder):
    """The source sweeps of switch_2d.sp, each record one drain voltage with the source inside and
    the gate outside, checked to share one grid."""
    grids = []
    for name in SOURCE_RECORDS:
        path = Path(folder) / name
        data = read_table(path, DC_COLUMNS)
        gates = np.unique(np.round(data["vgate"], 9))
        sources = np.unique(np.round(data["vsource"], 9))
        shape = (len(gates), len(sources))
        if len(gates) < 8 or len(sources) < 21 or len(gates) * len(sources) != len(data["id"]):
            raise MeasureError(f"record {path} holds {len(data['id'])} points, not a grid of gate and source voltages")
        if (not np.allclose(data["vgate"].reshape(shape), gates[:, None], atol=1e-6)
                or not np.allclose(data["vsource"].reshape(shape), sources[None, :], atol=1e-6)):
            raise MeasureError(f"record {path} is not ordered source inside, gate outside")
        if np.ptp(data["vdrain"]) > 1e-6:
            raise MeasureError(f"record {path} holds more than one drain voltage")
        grids.append((float(data["vdrain"][0]), gates, sources, data["id"].reshape(shape)))
    drains = np.array([drain for drain, *_ in grids])
    if np.any(np.diff(drains) <= 0):
        raise MeasureError(f"the source sweeps in {folder} are not at rising drain voltages")
    gates, sources = grids[0][1], grids[0][2]
    if any(len(grid[1]) != len(gates) or not np.allclose(grid[1], gates) or len(grid[2]) != len(sources)
           or not np.allclose(grid[2], sources) for grid in grids):
        raise MeasureError(f"the source sweeps in {folder} do not share one gate and source grid")
    if not (np.allclose(np.diff(drains), drains[1] - drains[0]) and np.allclose(np.diff(sources), sources[1] - sources[0])):
        raise MeasureError(f"the source sweeps in {folder} are not evenly stepped")
    return SourceSweeps(gates, sources, drains, np.stack([grid[3] for grid in grids]))


def derivatives(current, drain_step, source_step):
    """gds, the drain curvature and the source curvature at the inner points of the grid."""
    gds = (current[2:] - current[:-2]) / (2 * drain_step)
    drain_curvature = (current[2:] - 2 * current[1:-1] + current[:-2]) / drain_step ** 2
    source_curvature = (current[..., 2:] - 2 * current[..., 1:-1] + current[..., :-2]) / source_step ** 2
    return gds[..., 1:-1], drain_curvature[..., 1:-1], source_curvature[1:-1]


def curvature_residuals(law, sweeps, region, ut):
    """Errors of log current, gds, drain curvature and source curvature where the LO takes the switch.

    The curvature errors are taken over the mean size of the transistor's own curvature in that region,
    so that each of the four parts weighs about alike. Returns the vector and the rms of each part."""
    drain_step = sweeps.drain[1] - sweeps.drain[0]
    source_step = sweeps.source[1] - sweeps.source[0]
    vd = sweeps.drain[:, None, None]
    vg = sweeps.gate[None, :, None]
    vs = sweeps.source[None, None, :]
    modelled = current(law, vg, vs, vd, ut)
    inner = (slice(1, -1), slice(None), slice(1, -1))
    vds = (vd - vs + 0 * vg)[inner]
    gate = (vg + 0 * vd + 0 * vs)[inner]
    inside = ((gate >= region.gate[0] - VISIT_MARGIN) & (gate <= region.gate[1] + VISIT_MARGIN)
              & (vds >= region.drain[0] - VISIT_MARGIN) & (vds <= region.drain[1] + VISIT_MARGIN)
              & (sweeps.current[inner] > GDS_FLOOR))
    if inside.sum() < 50:
        raise MeasureError(f"the source sweeps hold {inside.sum()} conducting points where the LO takes the switch")
    measured = derivatives(sweeps.current, drain_step, source_step)
    ours = derivatives(modelled, drain_step, source_step)
    with np.errstate(divide="ignore", invalid="ignore"):
        log_error = np.log(np.where(modelled[inner] > 0, modelled[inner], np.nan) / sweeps.current[inner])[inside]
    log_error = np.where(np.isfinite(log_error), log_error, 10.0)
    parts = [log_error]
    for mine, theirs in zip(ours, measured):
        parts.append((mine[inside] - theirs[inside]) / np.mean(np.abs(theirs[inside])))
    return np.concatenate(parts), [float(np.sqrt(np.mean(part ** 2))) for part in parts]


CURVATURE_FREE = ("vt", "slope", "ispec", "sigma", "lam", "vsat")


def fit_curvature(law, sweeps, region, ut, free=CURVATURE_FREE):
    """The law refitted on current, gds, drain curvature and source curvature of the source sweeps, by
    Levenberg-Marquardt from a law fitted on the 2D sweep. Returns the law and the four rms misfits."""
    law = replace(law, vsat=max(law.vsat, 0.05))
    law = levenberg(law, free, lambda trial: curvature_residuals(trial, sweeps, region, ut)[0])
    _, misfits = curvature_residuals(law, sweeps, region, ut)
    if not (misfits[0] < LOG_LIMIT and max(misfits[1:]) < CURVATURE_LIMIT):
        raise MeasureError(f"the switch law misses the source sweeps by {misfits[0]:.3f} in log current and "
                           f"{max(misfits[1:]):.3f} in gds or curvature")
    return law, misfits


def levenberg(law, free, error_of):
    """Least squares of error_of over the free parameters, numerical Jacobian."""
    vector = to_vector(law, free)
    error = error_of(law)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        jacobian = np.empty((len(error), len(vector)))
        for column in range(len(vector)):
            step = 1e-6 * max(1.0, abs(vector[column]))
            trial = vector.copy()
            trial[column] += step
            jacobian[:, column] = (error_of(from_vector(law, free, trial)) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = converged = False
        while damping < 1e8:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = vector + change
            candidate = from_vector(law, free, trial)
            if candidate.slope > 1.0 and candidate.vsat >= 0 and np.all(np.isfinite(trial)):
                trial_error = error_of(candidate)
                trial_cost = float(trial_error @ trial_error)
                if np.isfinite(trial_cost) and trial_cost < cost:
                    converged = cost - trial_cost < 1e-10 * cost
                    vector, error, cost, law = trial, trial_error, trial_cost, candidate
                    damping = max(damping / 3, 1e-9)
                    improved = True
                    break
            damping *= 4
        if not improved or converged:
            break
    return law


def fit_threshold(law, vg, measured, vs, vd, ut):
    """The threshold alone, the rest of the law held, from one gate sweep in log current."""
    keep = measured > THRESHOLD_FLOOR
    if keep.sum() < 8:
        raise MeasureError(f"the switch sweep holds {keep.sum()} points above {THRESHOLD_FLOOR:g} A")
    vg, measured = vg[keep], np.log(measured[keep])

    def error(vt):
        modelled = current(replace(law, vt=vt), vg, vs, vd, ut)
        return float(np.sqrt(np.mean((np.log(modelled) - measured) ** 2)))

    candidates = np.arange(law.vt - 0.2, law.vt + 0.2, 0.001)
    vt = float(candidates[np.argmin([error(value) for value in candidates])])
    for step in (1e-4, 1e-5):
        trial = np.arange(vt - 10 * step, vt + 10 * step, step)
        vt = float(trial[np.argmin([error(value) for value in trial])])
    return vt, error(vt)


def fit_charge(law, data, vs, ut, region=None):
    """c_ch, c_ov and c_gb by linear least squares on C_gg, C_sg and C_dg against the gate voltage."""
    vg, vd = data["cgate"], data["cdrain"]
    gate, source, drain = gate_transcapacitances(law, vg, vs, vd, ut)
    zero, one = np.zeros_like(vg), np.ones_like(vg)
    basis = np.vstack([np.column_stack([gate, 2 * one, one]),
                       np.column_stack([source, one, zero]),
                       np.column_stack([drain, one, zero])])
    measured = np.concatenate([data["cgg"], data["csg"], data["cdg"]])
    weight = np.ones_like(vg)
    if region:
        inside = (vg >= region.gate[0] - VISIT_MARGIN) & (vg <= region.gate[1] + VISIT_MARGIN)
        weight = np.where(inside, 1.0, OUTSIDE_WEIGHT)
    root = np.sqrt(np.tile(weight, 3))
    solution, *_ = np.linalg.lstsq(basis * root[:, None], measured * root, rcond=None)
    charge = Charge(*(float(value) for value in solution))
    if not (charge.c_ch > 0 and charge.c_ov >= 0):
        raise MeasureError(f"the gate capacitance sweep gives c_ch = {charge.c_ch:.4g} F and "
                           f"c_ov = {charge.c_ov:.4g} F, not a channel and its overlaps")
    misfit = basis @ solution - measured
    rms = math.sqrt(np.sum(np.tile(weight, 3) * misfit ** 2) / np.sum(np.tile(weight, 3)))
    return charge, rms


def lo_capacitance(law, charge, gate, source, drain, ut, tone):
    """Linear capacitance that the channel and overlaps of one switch show the gate's LO fundamental.

    tone(samples) gives the fundamental phasor of a waveform sampled as gate and source are. The
    charge is Q_c / n + c_ov (2 V_G - V_S - V_D), and the figure is Re(Q_1 / V_1).
    """
    total, _, _ = channel_charges(law, gate, source, drain, ut)
    held = charge.c_ch * total / law.slope + charge.c_ov * (2 * gate - source - drain)
    ratio = tone(held) / tone(gate)
    return float(ratio.real), float(ratio.imag)


def visited(gate, source, drain):
    """Region of gate voltage and drain-source voltage spanned by waveforms of the gate and CS."""
    vds = drain - source
    return Region((float(np.min(gate)), float(np.max(gate))), (float(np.min(vds)), float(np.max(vds))))
