import cmath
import math

import numpy as np
import pytest

from ktm import MeasureError
from ktm import phasor
from ktm.post import Stimulus, twotone
from ktm.records import Waveform

STEP = 10e-12
TSET = 40e-9
TWIN = 200e-9
START = round(TSET / STEP)
COUNT = round(TWIN / STEP)

# Peak volts and degrees of each IF product, against cos(2 pi f t + phase)
TONES = {
    5e6: (12e-6, 37.0),
    15e6: (150e-6, -120.0),
    20e6: (0.1, 10.0),
    25e6: (0.08, -65.0),
    30e6: (90e-6, 170.0),
}
OTHERS = {10e6: (0.01, 0.0), 40e6: (0.02, 45.0), 2.42e9: (0.005, 0.0), 2.4e9: (0.03, 90.0)}
LO_ORDER = {5e6: 0, 15e6: 1, 20e6: 1, 25e6: 1, 30e6: 1, 10e6: 0, 40e6: 2, 2.42e9: 0, 2.4e9: 1}

# LO-odd error on the IM2 of the normal run, which the LO-reversed run carries with the other sign
IM2_ERROR = (7e-6, -80.0)


def cosine(time, frequency, amplitude, phase):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase))


def waveform(tones=TONES, others=OTHERS, offset=0.2, lo=1, error=None, even=None):
    """Record of the normal run (lo=1) or of the run with the LO reversed (lo=-1).

    error is a tone at the IM2 that changes sign with the LO, and even holds tones that do not.
    """
    time = STEP * np.arange(START + COUNT + 1)
    values = np.full(time.shape, offset)
    for frequency, (amplitude, phase) in {**tones, **others}.items():
        values += lo ** LO_ORDER[frequency] * cosine(time, frequency, amplitude, phase)
    if error:
        values += lo * cosine(time, 5e6, *error)
    for frequency, (amplitude, phase) in (even or {}).items():
        values += cosine(time, frequency, amplitude, phase)

    # Spikes just outside the window catch a window one sample early or long
    values[START - 1] += 5.0
    values[START + COUNT] += 5.0
    return Waveform(step=STEP, values=values)


def expected(frequency):
    amplitude, phase = TONES[frequency]
    return amplitude * cmath.exp(1j * math.radians(phase))


def pair(**options):
    return waveform(error=IM2_ERROR, **options), waveform(lo=-1, error=IM2_ERROR, **options)


def stimulus(**phases):
    return Stimulus(prf=-30, rsrc=100, frf1=2.42e9, frf2=2.425e9, flo=2.4e9, tset=TSET, twin=TWIN, **phases)


@pytest.mark.parametrize("frequency", sorted(TONES))
def test_tone_magnitude_and_phase(frequency):
    value = phasor.tone(waveform(), frequency, TSET, TWIN)
    amplitude, phase = TONES[frequency]
    assert abs(value) == pytest.approx(amplitude, rel=1e-9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(phase, abs=1e-6)


def test_source_phase_is_subtracted():
    value = phasor.tone(waveform(), 5e6, TSET, TWIN, source_phase_deg=30.0)
    assert math.degrees(cmath.phase(value)) == pytest.approx(7.0, abs=1e-6)


def test_products_refer_to_source_phases():
    result = twotone(stimulus(ph1=10.0, ph2=40.0, phlo=-5.0), *pair())
    assert result.im2 == pytest.approx(expected(5e6) * cmath.exp(-1j * math.radians(30.0)), rel=1e-9)
    assert result.if1 == pytest.approx(expected(20e6) * cmath.exp(-1j * math.radians(15.0)), rel=1e-9)
    assert result.if2 == pytest.approx(expected(25e6) * cmath.exp(-1j * math.radians(45.0)), rel=1e-9)
    assert result.im3_low == pytest.approx(expected(15e6) * cmath.exp(1j * math.radians(15.0)), rel=1e-9)
    assert result.im3_high == pytest.approx(expected(30e6) * cmath.exp(-1j * math.radians(75.0)), rel=1e-9)


def test_lo_above_the_tones_conjugates_the_product():
    stimulus = Stimulus(prf=-30, rsrc=100, frf1=2.38e9, frf2=2.375e9, flo=2.4e9, tset=TSET, twin=TWIN,
                        ph1=0.0, ph2=0.0, phlo=20.0)
    value = phasor.product_phasor(waveform(), phasor.IF1, stimulus)
    assert value == pytest.approx(expected(20e6) * cmath.exp(-1j * math.radians(20.0)), rel=1e-9)


def test_whole_periods_required():
    with pytest.raises(MeasureError, match="whole number"):
        phasor.tone(waveform(), 7.3e6, TSET, TWIN)


def test_window_must_be_covered():
    short = waveform()
    short = Waveform(step=STEP, values=short.values[:START + COUNT - 1])
    with pytest.raises(MeasureError, match="window needs"):
        phasor.tone(short, 5e6, TSET, TWIN)


def test_settling_must_fall_on_a_sample():
    with pytest.raises(MeasureError, match="settling"):
        phasor.tone(waveform(), 5e6, TSET + 2.5e-12, TWIN)


def test_second_tone_required_for_im2():
    stimulus = Stimulus(prf=-40, rsrc=100, frf1=2.405e9, frf2=None, flo=2.4e9, tset=TSET, twin=TWIN)
    with pytest.raises(MeasureError, match="second tone"):
        phasor.product_phasor(waveform(), phasor.IM2, stimulus)


# LO CHOPPING

@pytest.mark.parametrize("product, sign", [
    (phasor.IM2, 1), (phasor.IF1, -1), (phasor.IF2, -1), (phasor.IM3_LOW, -1), (phasor.IM3_HIGH, -1),
    (phasor.Product("lo2", 0, 0, 2), 1), (phasor.Product("lo3", 0, 0, -3), -1),
])
def test_lo_sign(product, sign):
    assert phasor.lo_sign(product) == sign


def test_lo_odd_part_is_removed_and_reported():
    # The error is 7 uV against a 12 uV IM2, so the unchopped IM2 of either run is far off
    error = IM2_ERROR[0] * cmath.exp(1j * math.radians(IM2_ERROR[1]))
    normal, reversed_ = pair()
    result = twotone(stimulus(), normal, reversed_)
    assert result.im2 == pytest.approx(expected(5e6), rel=1e-9)
    assert result.im2_lo_odd == pytest.approx(error, rel=1e-9)
    assert result.lo_odd_im2_db == pytest.approx(20 * math.log10(7e-6), abs=1e-9)
    assert result.im2_db == pytest.approx(20 * math.log10(12e-6), abs=1e-9)
    assert phasor.product_phasor(normal, phasor.IM2, stimulus()) == pytest.approx(
        expected(5e6) + error, rel=1e-9)
    assert phasor.product_phasor(reversed_, phasor.IM2, stimulus()) == pytest.approx(
        expected(5e6) - error, rel=1e-9)


def test_chopping_keeps_the_products_of_the_right_parity():
    normal, reversed_ = pair()
    for frequency, product in ((5e6, phasor.IM2), (20e6, phasor.IF1), (25e6, phasor.IF2),
                               (15e6, phasor.IM3_LOW), (30e6, phasor.IM3_HIGH)):
        kept, removed = phasor.lo_parts(normal, reversed_, product, stimulus())
        assert kept == pytest.approx(expected(frequency), rel=1e-9)
        assert phasor.chopped_phasor(normal, reversed_, product, stimulus()) == kept
        if product is not phasor.IM2:
            assert abs(removed) < 1e-9 * abs(kept)


def test_lo_even_error_on_an_if_tone_is_removed():
    # An error that the reversed run repeats unchanged is even in the LO, so the IF tone sheds it
    normal, reversed_ = pair(even={20e6: (1e-3, 30.0)})
    kept, removed = phasor.lo_parts(normal, reversed_, phasor.IF1, stimulus())
    assert kept == pytest.approx(expected(20e6), rel=1e-9)
    assert removed == pytest.approx(1e-3 * cmath.exp(1j * math.radians(30.0)), rel=1e-6)


def test_identical_records_are_an_error():
    normal = pair()[0]
    copy = Waveform(step=STEP, values=normal.values.copy())
    with pytest.raises(MeasureError, match="repeats the normal one"):
        twotone(stimulus(), normal, copy)


def test_lo_that_was_not_reversed_is_an_error():
    # A rerun with the LO as it was differs only by its own numerical noise
    normal = pair()[0]
    again = Waveform(step=STEP, values=normal.values + 1e-12 * np.sin(np.arange(len(normal.values))))
    with pytest.raises(MeasureError, match="does not change sign with the LO"):
        twotone(stimulus(), normal, again)


def test_reversed_record_of_another_length_is_an_error():
    normal, reversed_ = pair()
    longer = Waveform(step=STEP, values=np.append(reversed_.values, 0.0))
    with pytest.raises(MeasureError, match="samples"):
        twotone(stimulus(), normal, longer)


def test_reversed_record_of_another_step_is_an_error():
    normal, reversed_ = pair()
    with pytest.raises(MeasureError, match="steps by"):
        twotone(stimulus(), normal, Waveform(step=2 * STEP, values=reversed_.values))
