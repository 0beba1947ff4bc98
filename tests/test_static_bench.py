"""Known answers for the static bench's placement and agreement"""

import numpy as np
import pytest

import adc_measure
import adc_post
import static_bench as static

LSB = 2.4 / 1024


def quantizer(gain=1.0, offset_lsb=0.0):
    def code(vin):
        return int(min(max(np.floor(gain * vin / LSB + 512 + offset_lsb), 0), 1023))
    return code


def ideal_transitions(gain=1.0):
    return np.array([(code - 512) * LSB / gain for code in range(1, 1024)])


def corrected_agreement(inputs, first, second):
    """Largest difference of the endpoint-corrected static errors of two converters"""
    errors = []
    for convert in (first, second):
        corrected, _, _ = adc_measure.corrected_errors(inputs, LSB, [convert(x) for x in inputs])
        errors.append(corrected)
    return float(np.max(np.abs(errors[0] - errors[1])))


# Review case DR-7: two ideal quantizers whose gains differ by 0.2%

def test_evenly_spread_inputs_disagree_over_one_lsb():
    model, transistors = quantizer(), quantizer(1.002)
    worst = 0.0
    for start in np.linspace(-1.08, -1.08 + LSB, 41):
        worst = max(worst, corrected_agreement(np.linspace(start, -start, 8), model, transistors))
    print(f"evenly spread inputs: static errors disagree by up to {worst:.3f} LSB")
    assert worst > 1.0


def test_code_centred_inputs_agree():
    model, transistors = quantizer(), quantizer(1.002)
    inputs = static.code_centres(ideal_transitions())
    codes_model = [model(x) for x in inputs]
    codes_transistors = [transistors(x) for x in inputs]
    agree = static.agreement(codes_transistors, codes_model)
    spread = corrected_agreement(inputs, model, transistors)
    print(f"code centres: codes agree within {agree}, static errors within {spread:.3f} LSB")
    assert codes_model == static.CODES
    assert agree <= 1
    assert spread < 0.5

    # The 0.92 LSB that 0.2% makes at code 972 is what is left; with equal gains
    # and a sub-LSB offset between them, code centres read 0.
    shifted = quantizer(offset_lsb=0.4)
    assert static.agreement([shifted(x) for x in inputs], codes_model) == 0
    edges = [(code - 512 + 0.8) * LSB for code in static.CODES]
    assert static.agreement([shifted(x) for x in edges], [model(x) for x in edges]) == 1


def test_centres_follow_the_model_gain():
    centres = static.code_centres(ideal_transitions(gain=0.96))
    for code, centre in zip(static.CODES, centres):
        assert centre == pytest.approx((code - 511.5) * LSB / 0.96)


def test_centres_need_every_transition():
    with pytest.raises(static.StaticBenchError):
        static.code_centres(ideal_transitions()[:-1])
    with pytest.raises(static.StaticBenchError):
        static.code_centres(ideal_transitions(), codes=[0])


@pytest.mark.parametrize("first, second", [([51, 183, 316], [51, 184, 314]), ([51, 184, 314], [51, 183, 316])])
def test_agreement_either_order(first, second):
    assert static.agreement(first, second) == 2


def test_agreement_rejects_unequal_lists():
    with pytest.raises(static.StaticBenchError):
        static.agreement([1, 2, 3], [1, 2])
    with pytest.raises(static.StaticBenchError):
        static.agreement([], [])


# Offset search

def test_flip_between_neighbours():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert static.flip(levels, [False, False, True, True, True]) == (-1e-3, 0.0)


@pytest.mark.parametrize("found", [[False] * 5, [True] * 5, [False, True, False, True, True],
                                   [True, False, False, True, True]])
def test_flip_refuses_no_flip_or_a_fold(found):
    with pytest.raises(static.StaticBenchError):
        static.flip([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], found)


def test_decisions_refuse_a_middle_level():
    values = {"dvdd_v": [1.8], "comp_0": [0.0], "comp_1": [0.9]}
    with pytest.raises(static.StaticBenchError):
        static.decisions(values, 2)


def test_decisions_refuse_a_missing_one():
    with pytest.raises(adc_post.PostError):
        static.decisions({"dvdd_v": [1.8], "comp_0": [0.0]}, 2)


def test_static_body_places_inputs():
    body = static.static_body([0.001 * index for index in range(1, 9)])
    assert ".param vd3=3.000000000e-03" in body
    assert "(51-512+0.5)" not in body
    assert ".include" not in body
