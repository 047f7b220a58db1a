import math

import pytest

from ktm import MeasureError
from ktm import intercept


def test_source_voltage_of_minus_30_dbm_from_100_ohm():
    assert intercept.voc_peak(-30.0, 100.0) == pytest.approx(28.28e-3, abs=0.01e-3)
    assert intercept.voc_peak(-30.0, 100.0) == pytest.approx(math.sqrt(8e-4), rel=1e-12)


def test_available_power_round_trip():
    assert intercept.available_power_dbm(intercept.voc_peak(-40.0, 100.0), 100.0) == pytest.approx(-40.0)


def test_iip2_by_hand():
    # Tones of 0.1 V and 0.08 V (mean -20.969 dB), IM2 of 12 uV (-98.416 dB)
    fund = intercept.fundamental_db(0.1, 0.08j)
    assert fund == pytest.approx(-20.9691, abs=1e-4)
    assert intercept.iip2_dbm(-30.0, fund, 12e-6) == pytest.approx(47.45, abs=0.01)
    assert intercept.iip2_dbm(-30.0, -20.0, 1e-5) == pytest.approx(50.00, abs=0.01)


@pytest.mark.parametrize("low, high", [(150e-6, 90e-6j), (90e-6, -150e-6)])
def test_iip3_takes_the_larger_product(low, high):
    fund = intercept.fundamental_db(0.1, 0.08)
    assert intercept.iip3_dbm(-30.0, fund, low, high) == pytest.approx(-2.25, abs=0.01)


def test_iip3_by_hand():
    assert intercept.iip3_dbm(-30.0, -20.0, 1e-4, 2e-4) == pytest.approx(-3.01, abs=0.01)


def test_gain_by_hand():
    # 28.28 mV from the source and 0.1 V at the output
    assert intercept.gain_db(0.1, -30.0, 100.0) == pytest.approx(10.97, abs=0.01)


@pytest.mark.parametrize("magnitude", [0.0, -1.0, math.nan, math.inf])
def test_level_of_a_bad_magnitude_is_an_error(magnitude):
    with pytest.raises(MeasureError):
        intercept.db(magnitude)
