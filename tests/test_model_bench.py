"""Known answers for the model bench's weights, sampled error and parameters"""

import numpy as np
import pytest

import model_bench as bench
from conftest import ROOT

LSB = bench.LSB
# weights with a short bit 9 and a long bit 4, as a bend or a bridge would give
WEIGHTS = [0.97, 1.94, 3.87, 7.74, 15.61, 30.8, 61.6, 123.2, 246.4, 491.9]


def deck_values(weights, error=lambda v: 0.0, droop=lambda v: 0.0):
    """What the array deck prints for a held error and droop against Vdiff"""
    values = {}
    for index, (vdiff, codes) in enumerate(bench.SEGMENTS, start=1):
        held = vdiff + error(vdiff)
        for code in codes if codes else [bench.code_of(vdiff)]:
            values[f"residue_{index}_{code}"] = [held - bench.dac_volts(code, weights)]
        if not codes:
            code = bench.code_of(vdiff)
            values[f"late_{index}"] = [held - bench.dac_volts(code, weights) + droop(vdiff)]
    return values


def test_carries_give_the_weights():
    found = bench.carry_weights(deck_values(WEIGHTS, error=lambda v: 2e-3 * v ** 3))
    assert found == pytest.approx(WEIGHTS, abs=1e-9)


def test_carries_see_a_short_msb():
    short = list(WEIGHTS)
    short[9] -= 1.0
    found = bench.carry_weights(deck_values(short))
    assert found[9] == pytest.approx(WEIGHTS[9] - 1.0, abs=1e-9)
    assert found[8] == pytest.approx(WEIGHTS[8], abs=1e-9)


def test_missing_carry_fails():
    values = deck_values(WEIGHTS)
    del values["residue_1_544"]
    with pytest.raises(bench.ModelBenchError):
        bench.carry_weights(values)


def test_sampled_error_fit_recovers_a_cubic_and_the_droop():
    def error(v):
        return 1e-4 + 5e-4 * v + 2e-3 * v ** 3

    def droop(v):
        return 3e-5 * v

    coefficients, inputs, totals = bench.sampled_error_fit(deck_values(WEIGHTS, error, droop), WEIGHTS)
    assert list(inputs) == sorted(inputs)
    assert coefficients[0] == pytest.approx(1e-4, abs=1e-9)
    assert coefficients[1] == pytest.approx(5e-4 + 3e-5, abs=1e-9)
    assert coefficients[2] == pytest.approx(0.0, abs=1e-9)
    assert coefficients[3] == pytest.approx(2e-3, abs=1e-9)


def test_sampled_error_sign():
    # a held value above the input reads as a positive error at every input
    coefficients, _, totals = bench.sampled_error_fit(deck_values(WEIGHTS, error=lambda v: 1e-3), WEIGHTS)
    assert np.all(totals > 0.9e-3)
    assert coefficients[0] == pytest.approx(1e-3, abs=1e-9)


def test_array_parameters_of_the_nominal_span():
    ideal = [2.0 ** bit for bit in range(10)]
    array = bench.array_parameters(ideal, sum(ideal[:4]))
    assert array["span_units"] == pytest.approx(15 / 16)
    assert array["lsb_node_ff"] > 0


def test_array_parameters_refuse_a_long_span():
    ideal = [2.0 ** bit for bit in range(10)]
    with pytest.raises(bench.ModelBenchError):
        bench.array_parameters(ideal, 16.0 * 1.2)


def test_params_text_matches_the_ideal_file():
    names = [line.split("=")[0].strip() for line in (ROOT / "model" / "ideal.params").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    text = bench.params_text({name: 1.0 for name in names})
    assert [line.split("=")[0].strip() for line in text.splitlines()] == names


def test_code_of_clips():
    assert bench.code_of(0.0) == 512
    assert bench.code_of(-LSB / 10) == 511
    assert bench.code_of(-2.0) == 0
    assert bench.code_of(2.0) == 1023
