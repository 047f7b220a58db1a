import math
from dataclasses import dataclass

import numpy as np

from ktm import MeasureError

GRID_TOLERANCE = 1e-6  # periods or samples


@dataclass(frozen=True)
class Product:
    """A mixing product n1 f1 + n2 f2 + nlo flo, which carries the same combination of source phases."""

    name: str
    n1: int
    n2: int
    nlo: int

    def frequency(self, f1, f2, flo):
        return self.n1 * f1 + self.n2 * f2 + self.nlo * flo

    def source_phase(self, ph1, ph2, phlo):
        return self.n1 * ph1 + self.n2 * ph2 + self.nlo * phlo


IM2 = Product("im2", -1, 1, 0)
IF1 = Product("if1", 1, 0, -1)
IF2 = Product("if2", 0, 1, -1)
IM3_LOW = Product("im3_low", 2, -1, -1)
IM3_HIGH = Product("im3_high", -1, 2, -1)


def whole(value, what):
    count = round(value)
    if abs(value - count) > GRID_TOLERANCE:
        raise MeasureError(f"{what} is {value:.9g}, not a whole number")
    return count


def tone(waveform, frequency, tset, twin, source_phase_deg=0.0):
    """Phasor (peak volts) of one tone over [tset, tset + twin), against cos(2 pi f t + source phase)."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency:g} Hz is not positive")
    periods = whole(frequency * twin, f"window of {twin:g} s at {frequency:g} Hz in periods")
    if periods < 1:
        raise MeasureError(f"window of {twin:g} s holds no period of {frequency:g} Hz")
    if frequency >= 0.5 / waveform.step:
        raise MeasureError(f"tone at {frequency:g} Hz is above half the sample rate")
    start = whole(tset / waveform.step, f"settling time {tset:g} s in steps")
    count = whole(twin / waveform.step, f"window {twin:g} s in steps")
    if start < 0 or start + count > len(waveform.values):
        raise MeasureError(
            f"record covers {waveform.duration:g} s, the window needs {tset:g} s to {tset + twin:g} s")

    # DFT at the tone, against absolute time
    index = np.arange(start, start + count)
    cycles = np.mod(frequency * waveform.step * index, 1.0)
    samples = waveform.values[start:start + count]
    value = 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * cycles))
    return complex(value * np.exp(-1j * np.radians(source_phase_deg)))


def product_phasor(waveform, product, stimulus):
    """Phasor of a mixing product, referred to the sources' phases."""
    if product.n2 and stimulus.frf2 is None:
        raise MeasureError(f"{product.name} needs a second tone, and the deck has no frf2")
    frequency = product.frequency(stimulus.frf1, stimulus.frf2 or 0.0, stimulus.flo)
    phase = product.source_phase(stimulus.ph1, stimulus.ph2, stimulus.phlo)
    if frequency < 0:
        frequency, phase = -frequency, -phase
    return tone(waveform, frequency, stimulus.tset, stimulus.twin, phase)


# LO CHOPPING

def lo_sign(product):
    """Sign that reversing the LO gives a product, (-1)^nlo."""
    return -1 if product.nlo % 2 else 1


def check_pair(normal, lo_reversed):
    if len(normal.values) != len(lo_reversed.values):
        raise MeasureError(
            f"the LO-reversed record has {len(lo_reversed.values)} samples and the normal one "
            f"{len(normal.values)}, so the two runs differ")
    if abs(lo_reversed.step - normal.step) > GRID_TOLERANCE * normal.step:
        raise MeasureError(
            f"the LO-reversed record steps by {lo_reversed.step:.6g} s and the normal one by "
            f"{normal.step:.6g} s, so the two runs differ")

    # The same waveform twice means the second run kept the LO as it was
    if np.array_equal(normal.values, lo_reversed.values):
        raise MeasureError("the LO-reversed record repeats the normal one, so the LO was not reversed")


def lo_parts(normal, lo_reversed, product, stimulus):
    """Kept and removed parts of a product, (A + s B) / 2 and (A - s B) / 2 with s = (-1)^nlo."""
    check_pair(normal, lo_reversed)
    first = product_phasor(normal, product, stimulus)
    second = lo_sign(product) * product_phasor(lo_reversed, product, stimulus)
    return 0.5 * (first + second), 0.5 * (first - second)


def chopped_phasor(normal, lo_reversed, product, stimulus):
    """Phasor of a product with the part of the wrong LO parity removed."""
    return lo_parts(normal, lo_reversed, product, stimulus)[0]
