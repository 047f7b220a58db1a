import cmath
import math

import pytest

from ktm import MeasureError
from ktm import trimfit

SLOPE = 3e-6 * cmath.exp(0.7j)  # V per code


def affine(null, out_of_phase=0.0):
    return lambda code: SLOPE * (code - null) + 1j * SLOPE * out_of_phase


def curved(null, out_of_phase=0.05, curvature=4e-4):
    """Trim law whose step changes by 2.6 % from the centre to either end."""
    def position(code):
        return code + curvature * code * code
    return lambda code: SLOPE * (position(code) - position(null)) + 1j * SLOPE * out_of_phase


def measured(law):
    calls = []

    def measure(code):
        calls.append(code)
        return law(code)
    return measure, calls


def test_null_and_code():
    law = affine(5.3)
    result = trimfit.fit(-16, law(-16), 15, law(15))
    assert result.null == pytest.approx(5.3, abs=1e-12)
    assert trimfit.choose(result) == trimfit.Choice(code=5, clipped=False)
    assert trimfit.refit_codes(result) is None


def test_either_order_gives_the_same_fit():
    law = affine(-7.8, out_of_phase=0.3)
    forward = trimfit.fit(-16, law(-16), 15, law(15))
    backward = trimfit.fit(15, law(15), -16, law(-16))
    assert forward.a == pytest.approx(backward.a, rel=1e-12)
    assert forward.b == pytest.approx(backward.b, rel=1e-12)
    assert forward.null == pytest.approx(backward.null, rel=1e-12)
    assert trimfit.choose(forward).code == -8


def test_residual_is_the_out_of_phase_term():
    law = affine(3.2, out_of_phase=0.4)
    result = trimfit.fit(-16, law(-16), 15, law(15))
    assert result.residual == pytest.approx(0.4 * abs(SLOPE), rel=1e-12)
    assert result.at(0) == pytest.approx(law(0), rel=1e-12)
    assert min(abs(law(code / 100)) for code in range(-3200, 3101)) == pytest.approx(result.residual, rel=1e-6)


def test_far_null_is_refitted_and_clipped():
    measure, calls = measured(affine(36.0))
    search = trimfit.search(measure)
    assert search.refit
    assert calls == [-16, 15, 16, 31]
    assert search.choice == trimfit.Choice(code=31, clipped=True)


def test_low_end_is_clipped():
    result = trimfit.fit(-16, affine(-33.2)(-16), 15, affine(-33.2)(15))
    assert trimfit.choose(result) == trimfit.Choice(code=-32, clipped=True)


def test_near_null_is_not_refitted():
    measure, calls = measured(affine(19.4))
    search = trimfit.search(measure)
    assert not search.refit
    assert calls == [-16, 15]
    assert search.choice == trimfit.Choice(code=19, clipped=False)


@pytest.mark.parametrize("null, best, refit", [(-29.6, -30, (-32, -22)), (30.4, 30, (23, 31))])
def test_refit_corrects_a_curved_law_near_the_ends(null, best, refit):
    law = curved(null)
    assert min(range(-32, 32), key=lambda code: abs(law(code))) == best

    measure, calls = measured(law)
    search = trimfit.search(measure)
    assert trimfit.choose(search.first).code != best
    assert tuple(calls[2:]) == refit
    assert search.choice == trimfit.Choice(code=best, clipped=False)


def test_flat_slope_is_an_error():
    with pytest.raises(trimfit.NoNullError, match="slope"):
        trimfit.fit(-16, 1e-5 + 0j, 15, 1e-5 + 1e-13j)
    with pytest.raises(trimfit.NoNullError, match="slope"):
        trimfit.least_squares([-16, 0, 15], [1e-5 + 0j, 1e-5 + 0j, 1e-5 + 1e-13j])
    assert issubclass(trimfit.NoNullError, MeasureError)
    with pytest.raises(MeasureError, match="slope"):
        trimfit.fit(-16, 1e-10 + 0j, 15, 2e-10 + 0j)


def test_equal_codes_are_an_error():
    with pytest.raises(MeasureError, match="both fit runs"):
        trimfit.fit(4, 1e-5 + 0j, 4, 2e-5 + 0j)


@pytest.mark.parametrize("value", [complex(math.nan, 0.0), complex(0.0, math.inf)])
def test_non_finite_phasor_is_an_error(value):
    with pytest.raises(MeasureError, match="not finite"):
        trimfit.fit(-16, value, 15, 1e-5 + 0j)


@pytest.mark.parametrize("code", [-33, 32, 1.5])
def test_code_out_of_range_is_an_error(code):
    with pytest.raises(MeasureError):
        trimfit.fit(code, 1e-5 + 0j, 15, 2e-5 + 0j)


def test_least_squares_recovers_the_line_under_a_balanced_error():
    codes = (-32, -16, 0, 15, 31)
    line = affine(3.5, out_of_phase=0.8)
    error = (0.2e-6, -0.4e-6, 0.2e-6, 0.0, 0.0)  # sums to nothing, and so does its product with the codes
    result = trimfit.least_squares(codes, [line(code) + each for code, each in zip(codes, error)])
    assert result.null == pytest.approx(3.5, abs=1e-9)
    assert result.residual == pytest.approx(0.8 * abs(SLOPE), rel=1e-9)
    assert result.codes == codes


def test_least_squares_through_two_codes_is_the_two_run_fit():
    line = affine(-7.25, out_of_phase=0.3)
    pair = trimfit.least_squares((15, -16), [line(15), line(-16)])
    assert pair.a == pytest.approx(trimfit.fit(-16, line(-16), 15, line(15)).a)
    assert pair.b == pytest.approx(trimfit.fit(-16, line(-16), 15, line(15)).b)


def test_least_squares_known_answer():
    # Over codes 0..3 the line is 0.9 + 0.5j + 0.9 c (uV), so the null is -1 and the out-of-phase part 0.5 uV
    result = trimfit.least_squares([0, 1, 2, 3], [1e-6, (2 + 1j) * 1e-6, (2 + 1j) * 1e-6, 4e-6])
    assert result.a == pytest.approx((0.9 + 0.5j) * 1e-6, abs=1e-15)
    assert result.b == pytest.approx(0.9e-6, abs=1e-15)
    assert result.null == pytest.approx(-1.0, abs=1e-9)
    assert result.residual == pytest.approx(0.5e-6, abs=1e-15)


@pytest.mark.parametrize("codes, phasors, message", [
    ((0, 0), (1e-6, 2e-6), "two or more codes"),
    ((0,), (1e-6,), "two or more codes"),
    ((0, 40), (1e-6, 2e-6), "outside"),
    ((0, 5), (1e-6, complex("nan")), "not finite"),
    ((0, 5), (1e-6, 1e-6), "no null to fit"),
    ((-16, 0, 15), (1e-6, 1e-6 + 1e-12, 1e-6), "no null to fit"),
])
def test_least_squares_errors(codes, phasors, message):
    with pytest.raises(MeasureError, match=message):
        trimfit.least_squares(codes, phasors)
