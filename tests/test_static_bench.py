"""Known answers for the static bench's placement, offset search and transition search"""

from pathlib import Path

import numpy as np
import pytest

import adc_measure
import adc_post
import converter_offset as offset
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


def test_code_centred_inputs_land_on_the_model_codes():
    model = quantizer()
    inputs = static.code_centres(ideal_transitions())
    assert [model(x) for x in inputs] == static.CODES
    spread = corrected_agreement(inputs, model, quantizer(1.002))
    print(f"code centres: static errors of a 0.2% gain difference within {spread:.3f} LSB")
    assert spread < 0.5


def test_centres_follow_the_model_gain():
    centres = static.code_centres(ideal_transitions(gain=0.96))
    for code, centre in zip(static.CODES, centres):
        assert centre == pytest.approx((code - 511.5) * LSB / 0.96)


def test_centres_need_every_transition():
    with pytest.raises(static.StaticBenchError):
        static.code_centres(ideal_transitions()[:-1])
    with pytest.raises(static.StaticBenchError):
        static.code_centres(ideal_transitions(), codes=[0])


# Offset search

def test_flip_between_neighbours():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert offset.flip(levels, [False, False, True, True, True]) == (-1e-3, 0.0)


@pytest.mark.parametrize("found", [[False] * 5, [True] * 5, [False, True, False, True, True],
                                   [True, False, False, True, True]])
def test_flip_refuses_no_flip_or_a_fold(found):
    with pytest.raises(offset.ConverterOffsetError):
        offset.flip([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], found)


def test_decisions_refuse_a_middle_level():
    values = {"dvdd_v": [1.8], "comp_0": [0.0], "comp_1": [0.9]}
    with pytest.raises(offset.ConverterOffsetError):
        offset.decisions(values, 2)


def test_decisions_refuse_a_missing_one():
    with pytest.raises(adc_post.PostError):
        offset.decisions({"dvdd_v": [1.8], "comp_0": [0.0]}, 2)


@pytest.mark.parametrize("logic", ["dvdd", "vdd"])
def test_offset_deck_feeds_the_logic_from_the_named_supply(logic):
    print(f"dvdd and the clock follow {{{logic}}}, avdd follows {{vdd}}")
    lines = offset.offset_body([-1e-3, 0.0, 1e-3], logic).splitlines()
    assert f".param vlogic={{{logic}}}" in lines
    assert f"vdvdd dvdd_src 0 {{{logic}}}" in lines
    assert "vavdd avdd_src 0 {vdd}" in lines


def test_static_body_places_inputs():
    body = static.static_body([0.001 * index for index in range(1, 9)])
    assert ".param vd3=3.000000000e-03" in body
    assert "(51-512+0.5)" not in body
    assert ".include" not in body


# Endpoint-corrected transition differences

MODEL_LEVELS = np.array([(code + 1 - 512) * LSB for code in static.CODES])


def test_gain_and_offset_alone_read_zero():
    converter = 1.013 * MODEL_LEVELS + 3.1 * LSB
    corrected = adc_measure.transition_differences(MODEL_LEVELS, converter, LSB)
    assert np.max(np.abs(corrected)) < 1e-9


@pytest.mark.parametrize("index, shift", [(3, 0.6), (5, -0.45)])
def test_one_displaced_transition_reads_its_displacement(index, shift):
    converter = 0.98 * MODEL_LEVELS - 1.7 * LSB
    converter[index] += shift * LSB
    corrected = adc_measure.transition_differences(MODEL_LEVELS, converter, LSB)
    assert corrected[index] == pytest.approx(shift, abs=1e-9)
    assert np.max(np.abs(np.delete(corrected, index))) < 1e-9


def test_a_displaced_end_tilts_the_line():
    converter = MODEL_LEVELS.copy()
    converter[0] += 0.8 * LSB
    corrected = adc_measure.transition_differences(MODEL_LEVELS, converter, LSB)
    share = (MODEL_LEVELS[-1] - MODEL_LEVELS) / (MODEL_LEVELS[-1] - MODEL_LEVELS[0])
    assert corrected[0] == pytest.approx(0.0, abs=1e-9)
    assert corrected[-1] == pytest.approx(0.0, abs=1e-9)
    assert corrected[1:-1] == pytest.approx(-0.8 * share[1:-1], abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.4, -0.7, 0.7), (-0.7, 0.4, 0.7), (0.9, -0.3, 0.9)])
def test_worst_of_unequal_displacements_either_order(first, second, worst):
    converter = MODEL_LEVELS.copy()
    converter[2] += first * LSB
    converter[5] += second * LSB
    bracket_width = 0.25 * LSB
    brackets = [(level - bracket_width / 2, level + bracket_width / 2) for level in converter]
    agree, figures = static.transition_figures(MODEL_LEVELS, brackets, LSB, bracket_width)
    assert agree == pytest.approx(worst, abs=1e-9)
    assert figures["diff_lsb"][2] == pytest.approx(first, abs=1e-9)
    assert figures["diff_lsb"][5] == pytest.approx(second, abs=1e-9)


@pytest.mark.parametrize("converter, lsb", [(MODEL_LEVELS[:-1], LSB), (np.append(MODEL_LEVELS[:-1], np.nan), LSB),
                                            (MODEL_LEVELS, 0.0), (MODEL_LEVELS, -LSB)])
def test_garbled_transitions_fail(converter, lsb):
    with pytest.raises(adc_measure.MeasurementError):
        adc_measure.transition_differences(MODEL_LEVELS, converter, lsb)


def test_equal_end_transitions_fail():
    with pytest.raises(adc_measure.MeasurementError):
        adc_measure.transition_differences([0.1, 0.1], [0.1, 0.2], LSB)
    with pytest.raises(adc_measure.MeasurementError):
        adc_measure.transition_differences([0.1], [0.1], LSB)


# Brackets and probes

STEP = 0.25 * LSB


@pytest.mark.parametrize("code, above", [(49, False), (50, False), (51, False), (52, True), (53, True), (1023, True)])
def test_side_of_each_code(code, above):
    assert static.is_above(code, 51) is above


@pytest.mark.parametrize("code", [-1, 1024, 51.5])
def test_side_refuses_a_code_that_is_not_one(code):
    with pytest.raises(static.StaticBenchError):
        static.is_above(code, 51)


def test_bracket_of_each_landing():
    probes = [(0.0, 51), (0.5 * LSB, 51), (1.0 * LSB, 52), (2.0 * LSB, 53), (-1.0 * LSB, 50)]
    assert static.bracket(probes, 51) == (0.5 * LSB, 1.0 * LSB)
    assert static.bracket(probes[:2], 51) == (0.5 * LSB, None)
    assert static.bracket(probes[2:4], 51) == (None, 1.0 * LSB)
    assert static.bracket([], 51) == (None, None)


def test_bracket_refuses_a_fold():
    with pytest.raises(static.StaticBenchError):
        static.bracket([(0.0, 52), (0.5 * LSB, 51)], 51)


def test_first_probe_is_the_model_transition():
    assert static.next_probe(0.0, -0.5 * LSB, None, STEP) == 0.0
    assert static.next_probe(0.0, None, 0.7 * LSB, STEP) == 0.0
    assert static.next_probe(0.0, None, None, STEP) == 0.0


@pytest.mark.parametrize("low, expected", [(0, 1), (1, 3), (3, 7), (7, 15)])
def test_steps_up_double(low, expected):
    assert static.next_probe(0.0, low * STEP, None, STEP) == pytest.approx(expected * STEP)


@pytest.mark.parametrize("high, expected", [(0, -1), (-1, -3), (-3, -7), (-2.08, -5)])
def test_steps_down_double(high, expected):
    assert static.next_probe(0.0, None, high * STEP, STEP) == pytest.approx(expected * STEP)


@pytest.mark.parametrize("low, high, expected", [(-2.08, 0, -1), (-1.92, 0, -1), (0, 3, 1), (-3, -1, -2),
                                                 (7, 15, 11), (1, 3, 2)])
def test_bisection_on_the_grid(low, high, expected):
    assert static.next_probe(0.0, low * STEP, high * STEP, STEP) == pytest.approx(expected * STEP)


@pytest.mark.parametrize("low, high", [(0, 1), (-1, 0), (-0.9, 0), (2.5, 3.4)])
def test_one_step_bracket_is_done(low, high):
    assert static.next_probe(0.0, low * STEP, high * STEP, STEP) is None


def test_probe_needs_a_positive_step():
    with pytest.raises(static.StaticBenchError):
        static.next_probe(0.0, None, None, 0.0)


# Whole search against quantizers with known transitions

def converter_of(levels):
    """Codes of a converter with the given 1023 transition levels, and a record of its decks"""
    decks = []

    def convert(values):
        decks.append(list(values))
        return [int(np.searchsorted(levels, value, side="right")) for value in values]
    return convert, decks


def truth_levels(bow, gain=1.0, offset=0.0):
    """Transitions of a converter with a gain, an offset and a smooth bow centred on input 5"""
    codes = np.arange(1, 1024)
    bump = np.exp(-((codes - static.CODES[4]) / 80.0) ** 2)
    return gain * ideal_transitions() + offset * LSB + bow * LSB * bump


def run_search(shifts, gain=1.0, offset=0.0, decks=static.SEARCH_DECKS, step_at=None, bow=0.0):
    """Search a converter whose transitions are the model's, moved; step_at moves every one from a code on"""
    model = ideal_transitions()
    levels = truth_levels(bow, gain, offset)
    for code, shift in shifts.items():
        if step_at is None:
            levels[code] += shift * LSB
        else:
            levels[code:] += shift * LSB
    assert np.all(np.diff(levels) > 0)
    convert, runs = converter_of(levels)
    centres = static.code_centres(model)
    probes = [[(value, code)] for value, code in zip(centres, convert(centres))]
    runs.clear()
    model_levels = [model[code] for code in static.CODES]
    brackets, count = static.search_transitions(model_levels, static.CODES, probes, convert, STEP, decks)
    assert count == len(runs)
    truth = [levels[code] for code in static.CODES]
    return model_levels, brackets, count, truth


@pytest.mark.parametrize("shift", np.linspace(-0.25, 0.25, 11))
def test_agreeing_converter_takes_two_decks(shift):
    _, brackets, count, truth = run_search({}, offset=shift)
    assert count <= 2
    for (low, high), level in zip(brackets, truth):
        assert high - low <= STEP * 1.000001
        assert low < level <= high


@pytest.mark.parametrize("shift", list(np.arange(-6.0, 6.01, 0.125) + 0.01))
def test_search_is_bounded_and_never_passes_far_off(shift):
    model_levels, brackets, count, truth = run_search({}, offset=shift)
    assert count <= static.SEARCH_DECKS
    agree, figures = static.transition_figures(model_levels, brackets, LSB, STEP)
    if "diff_lsb" in figures:
        for (low, high), level in zip(brackets, truth):
            assert low < level <= high
        assert agree < 0.26
        assert figures["raw_diff_lsb"][0] == pytest.approx(shift, abs=0.126)
    else:
        print(f"offset {shift:+.3f} LSB: unresolved after {count} decks, bound {agree:.3f} LSB")
        assert abs(shift) > static.FAR_LSB
        assert agree >= static.FAR_LSB > 1


def test_one_displaced_converter_transition_is_found():
    model_levels, brackets, count, _ = run_search({static.CODES[4]: 0.62}, gain=1.004, offset=-0.1)
    agree, figures = static.transition_figures(model_levels, brackets, LSB, STEP)
    print(f"transition into code {static.CODES[4] + 1} moved 0.62 LSB: {agree:.3f} LSB after {count} decks")
    assert agree == pytest.approx(0.62, abs=0.25)
    assert np.argmax(np.abs(figures["diff_lsb"])) == 4


# Review case RV-8: a bow that whole codes at the centres read as 1 LSB

@pytest.mark.parametrize("bow", [0.7, 1.3, -1.3])
def test_bow_reads_its_size(bow):
    model_levels, brackets, count, truth = run_search({}, bow=bow)
    agree, figures = static.transition_figures(model_levels, brackets, LSB, STEP)
    centres = static.code_centres(ideal_transitions())
    whole_codes = max(abs(int(np.searchsorted(truth_levels(bow), x, side="right")) - code)
                      for x, code in zip(centres, static.CODES))
    print(f"bow of {bow:+.1f} LSB at input 5: {agree:.3f} LSB after {count} decks, "
          f"whole codes at the centres differ by {whole_codes}")
    assert whole_codes == 1
    assert agree == pytest.approx(abs(bow), abs=0.26)
    assert np.argmax(np.abs(figures["diff_lsb"])) == 4
    assert (agree > 1) == (abs(bow) > 1)


def test_far_converter_transitions_fail_the_row():
    # every transition from the third input's on sits 3.3 LSB above the model's
    model_levels, brackets, count, _ = run_search({static.CODES[2]: 3.3}, step_at=True)
    agree, figures = static.transition_figures(model_levels, brackets, LSB, STEP)
    print(f"3.3 LSB step: bounds {figures['bound_lsb']} after {count} decks")
    assert count == static.SEARCH_DECKS
    assert len(figures["bound_lsb"]) == 6
    assert agree == max(figures["bound_lsb"]) > 1


def test_search_refuses_a_short_deck():
    with pytest.raises(static.StaticBenchError):
        static.search_transitions([0.0], [512], [[(-0.5 * LSB, 512)]], lambda values: [], STEP)


def test_search_refuses_unequal_lists():
    with pytest.raises(static.StaticBenchError):
        static.search_transitions([0.0, LSB], [512], [[(-0.5 * LSB, 512)]], lambda values: values, STEP)


# Probe decks

def test_probe_body_has_no_warm_up():
    body = static.probe_body([-0.1, 0.0, 0.2])
    assert 'echo "warmup = 0"' in body
    assert 'echo "input_3 = 2.000000000e-01"' in body
    assert "0 0.550000000" in body and "29.02u 0.550000000 29.03u 0.600000000" in body
    assert "55.02u 0.600000000 55.03u 0.700000000" in body
    assert ".tran 5n 82.50u 0 20n" in body
    with pytest.raises(static.StaticBenchError):
        static.probe_body([])


def test_probe_codes_need_the_run(tmp_path):
    with pytest.raises(adc_post.PostError):
        static.probe_codes(tmp_path, 1)


def test_probe_codes_read_the_post_case():
    folder = Path(__file__).parent / "cases" / "post_static"
    codes = static.probe_codes(folder, 8)
    assert len(codes) == 8
    with pytest.raises(adc_post.PostError):
        static.probe_codes(folder, 40)


# Command line

@pytest.mark.parametrize("arguments", [[], ["--no-agreement"]])
def test_bench_without_signoff_fails(monkeypatch, arguments):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert static.main(arguments) == 1


def test_unknown_argument_stops_the_bench():
    with pytest.raises(SystemExit):
        static.main(["--agreement-only"])
