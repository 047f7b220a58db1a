import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ktm import MeasureError
from ktm import intercept
from ktm import phasor
from ktm.records import read_columns, read_wrdata
from ktm.spice import deck_params

TWOTONE_PARAMS = ("code", "prf", "frf1", "frf2", "flo", "tset", "twin", "rsrc")
GAIN_PARAMS = ("prf", "frf1", "flo", "tset", "twin", "rsrc")
PHASE_PARAMS = {"ph1": 0.0, "ph2": 0.0, "phlo": 0.0}  # degrees
RECORD = "out.txt"
LO_REVERSED_RECORD = "out_lo_reversed.txt"  # two-tone only
TWOTONE_PRODUCTS = (phasor.IM2, phasor.IF1, phasor.IF2, phasor.IM3_LOW, phasor.IM3_HIGH)

# The cosim record holds the IF, each side, the supply and the trim pins T5..T0 on one time step
TRIM_PINS = tuple(f"pin{bit}" for bit in range(5, -1, -1))
COSIM_COLUMNS = ("vif", "vifp", "vifn", "supply") + TRIM_PINS
LOGIC_MARGIN = 0.1  # share of the supply that a trim pin may lie from its rail
QUAD_TONE_MIN = 1e-6  # V, the quad-alone deck's 20 MHz IF tone is about 0.16 V


@dataclass(frozen=True)
class Stimulus:
    prf: float  # dBm available per tone
    rsrc: float  # ohm, differential
    frf1: float
    frf2: float | None
    flo: float
    tset: float
    twin: float
    ph1: float = 0.0
    ph2: float = 0.0
    phlo: float = 0.0
    code: float | None = None


def read_stimulus(deck, bench):
    required = TWOTONE_PARAMS if bench == "twotone" else GAIN_PARAMS
    values = deck_params(deck, required, PHASE_PARAMS)
    values.setdefault("frf2", None)
    values.setdefault("code", None)
    stimulus = Stimulus(**values)
    if stimulus.rsrc <= 0 or stimulus.tset < 0 or stimulus.twin <= 0:
        raise MeasureError(f"deck {deck}: rsrc, tset or twin is out of range")
    return stimulus


@dataclass(frozen=True)
class TwoTone:
    power_in_dbm: float
    im2: complex
    if1: complex
    if2: complex
    im3_low: complex
    im3_high: complex
    im2_lo_odd: complex  # the part of the IM2 that the chopping removes

    @property
    def fund_db(self):
        return intercept.fundamental_db(self.if1, self.if2)

    @property
    def iip2_dbm(self):
        return intercept.iip2_dbm(self.power_in_dbm, self.fund_db, self.im2)

    @property
    def iip3_dbm(self):
        return intercept.iip3_dbm(self.power_in_dbm, self.fund_db, self.im3_low, self.im3_high)

    @property
    def im2_db(self):
        return intercept.db(abs(self.im2), "IM2")

    @property
    def im2_phase_deg(self):
        return math.degrees(math.atan2(self.im2.imag, self.im2.real))

    @property
    def lo_odd_im2_db(self):
        return intercept.db(abs(self.im2_lo_odd), "LO-odd IM2")


def twotone(stimulus, normal, lo_reversed):
    """Products chopped from the runs with the LO normal and reversed."""
    tones = {}
    removed = {}
    for product in TWOTONE_PRODUCTS:
        tones[product.name], removed[product.name] = phasor.lo_parts(normal, lo_reversed, product, stimulus)

    # Both IF tones must change sign with the LO, or the second run was not reversed
    for name in (phasor.IF1.name, phasor.IF2.name):
        if abs(removed[name]) >= abs(tones[name]):
            raise MeasureError(
                f"the {name} tone does not change sign with the LO ({abs(tones[name]):.3g} V kept, "
                f"{abs(removed[name]):.3g} V removed), so {LO_REVERSED_RECORD} is not a run with the LO reversed")
    return TwoTone(power_in_dbm=stimulus.prf, im2_lo_odd=removed[phasor.IM2.name], **tones)


def gain(stimulus, waveform):
    output = phasor.product_phasor(waveform, phasor.IF1, stimulus)
    return intercept.gain_db(output, stimulus.prf, stimulus.rsrc)


def read_twotone(folder, deck=None):
    folder = Path(folder)
    stimulus = read_stimulus(deck or folder / "run.sp", "twotone")
    normal = read_wrdata(folder / RECORD)
    second = folder / LO_REVERSED_RECORD
    if not second.is_file():
        raise MeasureError(
            f"record {second} does not exist, and the two-tone figures need the run with the LO reversed")
    return twotone(stimulus, normal, read_wrdata(second))


# D_COSIM BENCH

def window_mean(waveform, tset, twin, what):
    start = phasor.whole(tset / waveform.step, f"settling time {tset:g} s in steps")
    count = phasor.whole(twin / waveform.step, f"window {twin:g} s in steps")
    if start < 0 or count < 1 or start + count > len(waveform.values):
        raise MeasureError(f"{what} covers {waveform.duration:g} s, the window needs {tset:g} s to {tset + twin:g} s")
    return waveform.values[start:start + count]


def trim_code_read(pins, supply, stimulus):
    """Signed code that T5..T0 hold over the whole window, which each pin must hold at one rail."""
    word = 0
    for name in TRIM_PINS:
        values = window_mean(pins[name], stimulus.tset, stimulus.twin, name)
        if np.max(values) < LOGIC_MARGIN * supply:
            bit = 0
        elif np.min(values) > (1 - LOGIC_MARGIN) * supply:
            bit = 1
        else:
            raise MeasureError(
                f"trim pin {name} lies between the rails over the window ({np.min(values):.4g} to "
                f"{np.max(values):.4g} V at a {supply:.4g} V supply)")
        word = 2 * word + bit
    return word - 32


def cosim(folder):
    """Gain, load imbalance and trim code of a d_cosim run.

    With no mismatch both sides carry the same DC current, so the sides' mean voltages over the
    window give the imbalance, (R(IFP) - R(IFN)) / RL = (V(IFN) - V(IFP)) / (VDD - V_IF).
    """
    deck = folder / "run.sp"
    stimulus = read_stimulus(deck, "gain")
    sent = deck_params(deck, ("code",))["code"]
    if sent != round(sent) or not -32 <= sent <= 31:
        raise MeasureError(f"deck {deck}: code {sent:g} is not a whole number in -32..+31")
    record = read_columns(folder / RECORD, COSIM_COLUMNS)

    supply = float(np.mean(window_mean(record["supply"], stimulus.tset, stimulus.twin, "supply")))
    positive = float(np.mean(window_mean(record["vifp"], stimulus.tset, stimulus.twin, "vifp")))
    negative = float(np.mean(window_mean(record["vifn"], stimulus.tset, stimulus.twin, "vifn")))
    drop = supply - 0.5 * (positive + negative)
    if not supply > 0 or not 0 < drop < supply:
        raise MeasureError(f"the IF sits at {positive:.4g} and {negative:.4g} V on a {supply:.4g} V supply, "
                           "so the load carries no drop to compare")
    return [
        ("gain_db", gain(stimulus, record["vif"])),
        ("imbalance_pct", 100.0 * (negative - positive) / drop),
        ("code_read", trim_code_read(record, supply, stimulus)),
        ("code_sent", int(round(sent))),
    ]


def quad_leak(folder):
    """5 MHz product of the quad fed with tone and LO-frequency currents, against the 20 MHz IF tone."""
    values = deck_params(folder / "run.sp", ("tset", "twin"))
    record = read_wrdata(folder / RECORD)
    tone_20 = phasor.tone(record, 20e6, values["tset"], values["twin"])
    product = phasor.tone(record, 5e6, values["tset"], values["twin"])
    # A record with neither shows only the DFT's own leakage, far below any simulated quad
    if abs(tone_20) < QUAD_TONE_MIN:
        raise MeasureError(f"the quad converts no 20 MHz tone ({abs(tone_20):.3g} V), so the product has no reference")
    if abs(product) < 1e-9 * abs(tone_20):
        raise MeasureError(f"the record holds no 5 MHz product ({abs(product):.3g} V), which no simulated quad gives")
    return [
        ("if_tone_v", abs(tone_20)),
        ("product_dbc", 20 * math.log10(abs(product) / abs(tone_20))),
    ]


def figures(bench, folder):
    folder = Path(folder)
    if bench == "cosim":
        return cosim(folder)
    if bench == "quadleak":
        return quad_leak(folder)
    if bench == "gain":
        stimulus = read_stimulus(folder / "run.sp", "gain")
        return [("gain_db", gain(stimulus, read_wrdata(folder / RECORD)))]
    result = read_twotone(folder)
    return [
        ("iip2_dbm", result.iip2_dbm),
        ("iip3_dbm", result.iip3_dbm),
        ("im2_mag_db", result.im2_db),
        ("im2_phase_deg", result.im2_phase_deg),
        ("fund_db", result.fund_db),
        ("lo_odd_im2_db", result.lo_odd_im2_db),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ktm.post",
        description=f"Figures from a gain, twotone, cosim or quadleak run. Reads run.sp and {RECORD} in the run folder, "
                    f"and for twotone also {LO_REVERSED_RECORD}, the run with the LO reversed.")
    parser.add_argument("bench", choices=("gain", "twotone", "cosim", "quadleak"))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        values = figures(args.bench, folder)
    except (MeasureError, OSError) as error:
        print(f"ktm.post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
