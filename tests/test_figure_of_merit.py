"""Known answers for the Walden figure of merit"""

import math

import numpy as np
import pytest

import adc_measure
from adc_measure import MeasurementError

# ENOB of exactly 10 bits: 1.024 uW at 1 kS/s is 1 pJ over 1024 steps
TEN_BITS_DB = 6.02 * 10 + 1.76


def test_ten_bits_at_one_ksps():
    figure = adc_measure.walden_fj(1.024, TEN_BITS_DB, 1000.0)
    print(f"1.024 uW, {TEN_BITS_DB:.2f} dB, 1 kS/s: {figure:.6f} fJ a step")
    assert figure == pytest.approx(1000.0, rel=1e-9)


def test_specified_mode():
    # 3.847 uW, 59.32 dB and 38.46 kS/s: ENOB 9.5615, 2^ENOB 755.6
    figure = adc_measure.walden_fj(3.847, 59.32, 1e6 / 26)
    assert figure == pytest.approx(132.37, abs=0.01)


def test_power_rate_and_sndr_each_count():
    reference = adc_measure.walden_fj(1.024, TEN_BITS_DB, 1000.0)
    assert adc_measure.walden_fj(2.048, TEN_BITS_DB, 1000.0) == pytest.approx(2 * reference, rel=1e-9)
    assert adc_measure.walden_fj(1.024, TEN_BITS_DB, 2000.0) == pytest.approx(reference / 2, rel=1e-9)
    assert adc_measure.walden_fj(1.024, TEN_BITS_DB + 6.02, 1000.0) == pytest.approx(reference / 2, rel=1e-9)
    assert adc_measure.walden_fj(1.024, TEN_BITS_DB - 6.02, 1000.0) == pytest.approx(reference * 2, rel=1e-9)
    lower = adc_measure.walden_fj(1.024, TEN_BITS_DB - 6.0, 1000.0)
    assert lower == pytest.approx(reference * 2 ** (6.0 / 6.02), rel=1e-9)
    assert abs(lower / reference - 2) > 1e-3


def test_numpy_floats_are_taken():
    assert adc_measure.walden_fj(np.float64(1.024), np.float64(TEN_BITS_DB), np.float64(1000.0)) == pytest.approx(1000.0)


@pytest.mark.parametrize("power, rate", [(0.0, 1000.0), (-1.0, 1000.0), (1.0, 0.0), (1.0, -1000.0),
                                         (math.nan, 1000.0), (1.0, math.inf), ("1.0", 1000.0), (None, 1000.0),
                                         (True, 1000.0)])
def test_power_and_rate_must_be_positive(power, rate):
    with pytest.raises(MeasurementError):
        adc_measure.walden_fj(power, TEN_BITS_DB, rate)


@pytest.mark.parametrize("sndr", [math.nan, math.inf, -math.inf, None, "60"])
def test_sndr_must_be_finite(sndr):
    with pytest.raises(MeasurementError):
        adc_measure.walden_fj(1.0, sndr, 1000.0)
