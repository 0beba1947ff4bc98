"""Known answers for the static bench's placement, offset search and transition search"""

import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

import adc_measure
import adc_post
import command_bench
import converter_offset as offset
import static_agree as agree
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
    # Quarter-LSB brackets centred on the converter's transitions: each inner
    # difference can move by its own half-width and the share of both ends',
    # 0.125 (1 + (1 - s) + s) = 0.25 LSB, and the ends by nothing
    converter = MODEL_LEVELS.copy()
    converter[2] += first * LSB
    converter[5] += second * LSB
    bracket_width = 0.25 * LSB
    brackets = [(level - bracket_width / 2, level + bracket_width / 2) for level in converter]
    figures = dict(agree.transition_figures(MODEL_LEVELS, brackets, LSB, bracket_width))
    assert figures["agree_lsb"] == pytest.approx(worst + 0.25, abs=1e-9)
    assert figures["diff_lsb_3"] == pytest.approx(first, abs=1e-9)
    assert figures["diff_lsb_6"] == pytest.approx(second, abs=1e-9)
    assert [figures[f"half_lsb_{number}"] for number in range(1, 9)] == pytest.approx([0] + [0.25] * 6 + [0],
                                                                                       abs=1e-9)
    assert "agree_raw_bound_lsb" not in figures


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
    assert agree.is_above(code, 51) is above


@pytest.mark.parametrize("code", [-1, 1024, 51.5])
def test_side_refuses_a_code_that_is_not_one(code):
    with pytest.raises(agree.AgreementError):
        agree.is_above(code, 51)


def test_bracket_of_each_landing():
    probes = [(0.0, 51), (0.5 * LSB, 51), (1.0 * LSB, 52), (2.0 * LSB, 53), (-1.0 * LSB, 50)]
    assert agree.bracket(probes, 51) == (0.5 * LSB, 1.0 * LSB)
    assert agree.bracket(probes[:2], 51) == (0.5 * LSB, None)
    assert agree.bracket(probes[2:4], 51) == (None, 1.0 * LSB)
    assert agree.bracket([], 51) == (None, None)


def test_bracket_refuses_a_fold():
    with pytest.raises(agree.AgreementError):
        agree.bracket([(0.0, 52), (0.5 * LSB, 51)], 51)


def test_first_probe_is_the_model_transition():
    assert agree.next_probe(0.0, -0.5 * LSB, None, STEP) == 0.0
    assert agree.next_probe(0.0, None, 0.7 * LSB, STEP) == 0.0
    assert agree.next_probe(0.0, None, None, STEP) == 0.0


@pytest.mark.parametrize("low, expected", [(0, 1), (1, 3), (3, 7), (7, 15)])
def test_steps_up_double(low, expected):
    assert agree.next_probe(0.0, low * STEP, None, STEP) == pytest.approx(expected * STEP)


@pytest.mark.parametrize("high, expected", [(0, -1), (-1, -3), (-3, -7), (-2.08, -5)])
def test_steps_down_double(high, expected):
    assert agree.next_probe(0.0, None, high * STEP, STEP) == pytest.approx(expected * STEP)


@pytest.mark.parametrize("low, high, expected", [(-2.08, 0, -1), (-1.92, 0, -1), (0, 3, 1), (-3, -1, -2),
                                                 (7, 15, 11), (1, 3, 2)])
def test_bisection_on_the_grid(low, high, expected):
    assert agree.next_probe(0.0, low * STEP, high * STEP, STEP) == pytest.approx(expected * STEP)


@pytest.mark.parametrize("low, high", [(0, 1), (-1, 0), (-0.9, 0), (2.5, 3.4)])
def test_one_step_bracket_is_done(low, high):
    assert agree.next_probe(0.0, low * STEP, high * STEP, STEP) is None


def test_probe_needs_a_positive_step():
    with pytest.raises(agree.AgreementError):
        agree.next_probe(0.0, None, None, 0.0)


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


class Search:
    """A search against a converter with known transitions"""

    def __init__(self, shifts, gain=1.0, offset=0.0, decks=agree.SEARCH_DECKS, step_at=None, bow=0.0,
                 seed_offset=0.0):
        """The converter's transitions are the model's, moved; step_at moves every one from a code on

        The code-centre inputs, which seed the search, lie at the code centres of
        the model moved by seed_offset LSB, as the static bench places them with
        the converter's own offset where the search's model takes the block's.
        """
        model = ideal_transitions()
        levels = truth_levels(bow, gain, offset)
        for code, shift in shifts.items():
            if step_at is None:
                levels[code] += shift * LSB
            else:
                levels[code:] += shift * LSB
        assert np.all(np.diff(levels) > 0)
        convert, runs = converter_of(levels)
        placed = model + seed_offset * LSB
        seeds = static.code_centres(placed)
        probes = [[(value, code)] for value, code in zip(seeds, convert(seeds))]
        runs.clear()
        self.model_levels = [model[code] for code in static.CODES]
        self.centres = agree.grid_centres([placed[code] for code in static.CODES], seeds, STEP)
        self.brackets, self.count = agree.search_transitions(self.centres, static.CODES, probes, convert, STEP, decks)
        assert self.count == len(runs)
        self.truth = [levels[code] for code in static.CODES]
        self.true_lsb = adc_measure.transition_differences(self.model_levels, self.truth, LSB)
        self.figures = dict(agree.transition_figures(self.model_levels, self.brackets, LSB, STEP, self.centres))


@pytest.mark.parametrize("shift", np.linspace(-0.45, 0.24, 11))
@pytest.mark.parametrize("follow", [False, True])
def test_agreeing_converter_takes_two_decks(shift, follow):
    # the converter's transitions lie within -0.5 to +0.25 LSB of the code-centre model's
    search = Search({}, offset=shift, seed_offset=shift if follow else 0.0)
    assert search.count <= 2
    for (low, high), level in zip(search.brackets, search.truth):
        assert high - low <= STEP * 1.000001
        assert low < level <= high


@pytest.mark.parametrize("offset", [-4.0, -0.9, 0.37, 2.6])
@pytest.mark.parametrize("model_error", np.linspace(-0.2, 0.45, 6))
def test_seeds_at_the_converters_own_centres_take_two_decks(offset, model_error):
    # The code-centre model carries the converter's own offset, so however far
    # the converter lies from the block's model, it is bracketed in two decks
    # while the code-centre model's transitions lie within -0.25 to +0.5 LSB of it.
    search = Search({}, offset=offset, seed_offset=offset + model_error)
    assert search.count == 2
    assert "agree_lsb" in search.figures
    assert search.figures["raw_diff_lsb_1"] == pytest.approx(offset, abs=0.126)


@pytest.mark.parametrize("shift", list(np.arange(-6.0, 6.01, 0.125) + 0.01))
@pytest.mark.parametrize("seed_offset", [0.0, -1.3, 0.6])
def test_search_is_bounded_and_never_passes_far_off(shift, seed_offset):
    search = Search({}, offset=shift, seed_offset=seed_offset)
    figures = search.figures
    assert search.count <= agree.SEARCH_DECKS
    if "agree_lsb" in figures:
        for (low, high), level in zip(search.brackets, search.truth):
            assert low < level <= high
        # an offset alone differs by nothing after endpoint correction, and the bound holds it
        for number in range(1, 9):
            assert abs(figures[f"diff_lsb_{number}"]) <= figures[f"half_lsb_{number}"] + 1e-9
        assert figures["agree_lsb"] <= 0.5 + 1e-9
        assert figures["raw_diff_lsb_1"] == pytest.approx(shift, abs=0.126)
    else:
        print(f"offset {shift:+.3f} LSB, seeds {seed_offset:+.1f} LSB: unresolved after {search.count} decks, "
              f"raw bound {figures['agree_raw_bound_lsb']:.3f} LSB")
        # the search centres on the code-centre model, so only a converter far from that model stays unresolved
        assert abs(shift - seed_offset) > agree.FAR_LSB
        # and the raw bound is a distance that the converter's transition lies beyond
        for number in range(1, 9):
            if f"raw_bound_lsb_{number}" in figures:
                raw = abs(search.truth[number - 1] - search.model_levels[number - 1]) / LSB
                assert raw >= figures[f"raw_bound_lsb_{number}"] - 1e-9


def test_one_displaced_converter_transition_is_found():
    search = Search({static.CODES[4]: 0.62}, gain=1.004, offset=-0.1)
    figures = search.figures
    print(f"transition into code {static.CODES[4] + 1} moved 0.62 LSB: bound {figures['agree_lsb']:.3f} LSB "
          f"after {search.count} decks")
    assert search.true_lsb[4] == pytest.approx(0.62, abs=1e-9)
    assert 0.62 <= figures["agree_lsb"] <= 0.62 + 0.5
    assert np.argmax([abs(figures[f"diff_lsb_{number}"]) for number in range(1, 9)]) == 4


# Review case RV-8: a bow that whole codes at the centres read as 1 LSB

@pytest.mark.parametrize("bow", [0.7, 1.3, -1.3])
def test_bow_reads_its_size(bow):
    search = Search({}, bow=bow)
    figures = search.figures
    true = adc_measure.worst_abs(search.true_lsb)
    centres = static.code_centres(ideal_transitions())
    whole_codes = max(abs(int(np.searchsorted(truth_levels(bow), x, side="right")) - code)
                      for x, code in zip(centres, static.CODES))
    print(f"bow of {bow:+.1f} LSB at input 5: bound {figures['agree_lsb']:.3f} LSB after {search.count} decks, "
          f"true {true:.3f} LSB, whole codes at the centres differ by {whole_codes}")
    assert whole_codes == 1
    assert true == pytest.approx(abs(bow), abs=0.01)
    assert true <= figures["agree_lsb"] <= true + 0.5
    assert np.argmax([abs(figures[f"diff_lsb_{number}"]) for number in range(1, 9)]) == 4
    if abs(bow) > 1:
        assert figures["agree_lsb"] > 1


def test_far_converter_transitions_fail_the_row():
    # every transition from the third input's on sits 3.3 LSB above the model's
    search = Search({static.CODES[2]: 3.3}, step_at=True)
    figures = search.figures
    bounds = {number: figures[f"raw_bound_lsb_{number}"] for number in range(1, 9)
              if f"raw_bound_lsb_{number}" in figures}
    print(f"3.3 LSB step: raw bounds {bounds} after {search.count} decks")
    assert search.count == agree.SEARCH_DECKS
    assert sorted(bounds) == [3, 4, 5, 6, 7, 8]
    assert "agree_lsb" not in figures
    assert figures["agree_raw_bound_lsb"] == max(bounds.values())
    assert agree.FAR_LSB <= figures["agree_raw_bound_lsb"] < 3.3
    # the endpoint at input 8 is unresolved, so no corrected difference is printed, but the raw ones are
    assert not any(name.startswith("diff_lsb_") or name.startswith("half_lsb_") for name in figures)
    assert figures["raw_diff_lsb_1"] == pytest.approx(0.0, abs=0.126)
    assert "raw_diff_lsb_3" not in figures


def test_search_refuses_a_short_deck():
    with pytest.raises(agree.AgreementError):
        agree.search_transitions([0.0], [512], [[(-0.5 * LSB, 512)]], lambda values: [], STEP)


def test_search_refuses_unequal_lists():
    with pytest.raises(agree.AgreementError):
        agree.search_transitions([0.0, LSB], [512], [[(-0.5 * LSB, 512)]], lambda values: values, STEP)


# Probe decks

def test_probe_body_has_no_warm_up():
    body = agree.probe_body([-0.1, 0.0, 0.2])
    assert 'echo "warmup = 0"' in body
    assert 'echo "input_3 = 2.000000000e-01"' in body
    assert "0 0.550000000" in body and "29.02u 0.550000000 29.03u 0.600000000" in body
    assert "55.02u 0.600000000 55.03u 0.700000000" in body
    assert ".tran 5n 82.50u 0 20n" in body
    with pytest.raises(agree.AgreementError):
        agree.probe_body([])


def test_probe_codes_need_the_run(tmp_path):
    with pytest.raises(adc_post.PostError):
        agree.probe_codes(tmp_path, 1)


def test_probe_codes_read_the_post_case():
    folder = Path(__file__).parent / "cases" / "post_static"
    codes = agree.probe_codes(folder, 8)
    assert len(codes) == 8
    with pytest.raises(adc_post.PostError):
        agree.probe_codes(folder, 40)


# Command line

def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert static.main([]) == 1


@pytest.mark.parametrize("arguments", [["--agreement-only"], ["--no-agreement"]])
def test_unknown_argument_stops_the_bench(arguments):
    with pytest.raises(SystemExit):
        static.main(arguments)


# RV-13: agree_lsb bounds the endpoint-corrected difference

def hand_brackets(middles, halves):
    return [((middle - half) * LSB, (middle + half) * LSB) for middle, half in zip(middles, halves)]


def test_bound_of_a_hand_worked_case():
    # Model transitions at 0, 1 and 4 LSB, converter transitions bracketed around 0, 1.5 and 4 LSB
    # with half-widths of 0.1, 0.05 and 0.2 LSB. The middle input lies a quarter of the way
    # along the endpoint line, so its difference 0.5 can move by 0.05 + 0.75 * 0.1 + 0.25 * 0.2
    # = 0.175, and the converter's transitions at -0.1, 1.55 and 3.8 LSB reach it:
    # 1.55 - 1 - (-0.1 + 0.25 * (-0.2 + 0.1)) = 0.675.
    model = np.array([0.0, 1.0, 4.0]) * LSB
    brackets = hand_brackets([0.0, 1.5, 4.0], [0.1, 0.05, 0.2])
    figures = dict(agree.transition_figures(model, brackets, LSB, LSB))
    assert figures["agree_lsb"] == pytest.approx(0.675, abs=1e-12)
    assert [figures[f"diff_lsb_{number}"] for number in (1, 2, 3)] == pytest.approx([0.0, 0.5, 0.0], abs=1e-12)
    assert [figures[f"half_lsb_{number}"] for number in (1, 2, 3)] == pytest.approx([0.0, 0.175, 0.0], abs=1e-12)
    reached = adc_measure.transition_differences(model, np.array([-0.1, 1.55, 3.8]) * LSB, LSB)
    assert reached[1] == pytest.approx(figures["agree_lsb"], abs=1e-12)


def test_half_widths_of_the_linear_map():
    model = np.array([0.0, 1.0, 4.0]) * LSB
    halves = adc_measure.transition_difference_halves(model, np.array([0.1, 0.05, 0.2]) * LSB, LSB)
    assert list(halves) == pytest.approx([0.0, 0.175, 0.0], abs=1e-12)
    with pytest.raises(adc_measure.MeasurementError):
        adc_measure.transition_difference_halves(model, np.array([0.1, -0.05, 0.2]) * LSB, LSB)
    with pytest.raises(adc_measure.MeasurementError):
        adc_measure.transition_difference_halves(model, np.array([0.1, 0.2]) * LSB, LSB)


def corner_worst(model, brackets):
    """Largest corrected difference over every corner of the brackets, by brute force"""
    worst = 0.0
    for corner in range(1 << len(brackets)):
        levels = [bracket[corner >> index & 1] for index, bracket in enumerate(brackets)]
        worst = max(worst, adc_measure.worst_abs(adc_measure.transition_differences(model, levels, LSB)))
    return worst


@pytest.mark.parametrize("seed", range(6))
def test_bound_is_the_worst_corner_of_the_brackets(seed):
    # The corrected difference is linear in each transition, so its largest value
    # over the brackets lies at a corner, and the bound must be exactly that.
    generator = np.random.default_rng(seed)
    model = MODEL_LEVELS * generator.uniform(0.97, 1.03) + generator.uniform(-2, 2) * LSB
    middles = (model / LSB + generator.normal(0, 0.5, model.size) + 0.2 * generator.uniform(-1, 1))
    halves = generator.uniform(0.0, 0.125, model.size)
    brackets = hand_brackets(middles, halves)
    figures = dict(agree.transition_figures(model, brackets, LSB, STEP))
    assert figures["agree_lsb"] == pytest.approx(corner_worst(model, brackets), abs=1e-9)
    inside = [low + generator.uniform() * (high - low) for low, high in brackets]
    assert adc_measure.worst_abs(adc_measure.transition_differences(model, inside, LSB)) <= figures["agree_lsb"]


def test_bound_reads_the_ends_in_any_order():
    # the lowest and highest model transitions are the endpoints, wherever they stand in the list
    order = [3, 0, 7, 1, 6, 2, 5, 4]
    middles = MODEL_LEVELS / LSB + np.array([0.1, -0.2, 0.3, 0.0, 0.6, -0.1, 0.2, -0.3])
    halves = np.array([0.05, 0.1, 0.125, 0.02, 0.07, 0.11, 0.09, 0.12])
    straight = dict(agree.transition_figures(MODEL_LEVELS, hand_brackets(middles, halves), LSB, STEP))
    shuffled = dict(agree.transition_figures(MODEL_LEVELS[order], hand_brackets(middles[order], halves[order]),
                                             LSB, STEP))
    assert shuffled["agree_lsb"] == pytest.approx(straight["agree_lsb"], abs=1e-12)
    for place, index in enumerate(order, start=1):
        assert shuffled[f"half_lsb_{place}"] == pytest.approx(straight[f"half_lsb_{index + 1}"], abs=1e-12)
    assert shuffled["half_lsb_2"] == 0.0 and shuffled["half_lsb_3"] == 0.0
    assert shuffled["diff_lsb_2"] == pytest.approx(0.0, abs=1e-12)


def test_wide_end_brackets_widen_the_inner_bounds_only():
    middles = MODEL_LEVELS / LSB
    halves = [0.125] + [1e-12] * 6 + [0.125]
    figures = dict(agree.transition_figures(MODEL_LEVELS, hand_brackets(middles, halves), LSB, STEP))
    assert figures["half_lsb_1"] == 0.0 and figures["half_lsb_8"] == 0.0
    # each inner input takes (1 - s) of the low end's half-width and s of the high end's
    for number in range(2, 8):
        assert figures[f"half_lsb_{number}"] == pytest.approx(0.125, abs=1e-9)
    assert figures["agree_lsb"] == pytest.approx(0.125, abs=1e-9)


def test_midpoints_alone_can_read_a_quarter_lsb_under():
    # RV-13: a true difference of 1.2 LSB at input 4 whose quarter-LSB brackets
    # hold every transition near the edge that takes the middles' figure down
    true = MODEL_LEVELS / LSB + np.array([0.0, 0.0, 0.0, 1.2, 0.0, 0.0, 0.0, 0.0])
    middles = true + np.array([0.12, 0.0, 0.0, -0.12, 0.0, 0.0, 0.0, 0.12])
    brackets = hand_brackets(middles, [0.125] * 8)
    for (low, high), level in zip(brackets, true * LSB):
        assert low < level <= high
    figures = dict(agree.transition_figures(MODEL_LEVELS, brackets, LSB, STEP))
    midpoint_figure = adc_measure.worst_abs(adc_measure.transition_differences(MODEL_LEVELS, middles * LSB, LSB))
    print(f"true 1.2 LSB: middles read {midpoint_figure:.3f} LSB, the bound {figures['agree_lsb']:.3f} LSB")
    assert midpoint_figure == pytest.approx(1.2 - 0.24, abs=1e-9)
    assert figures["agree_lsb"] == pytest.approx(0.96 + 0.25, abs=1e-9)
    assert figures["agree_lsb"] >= 1.2


def test_an_unresolved_transition_prints_a_raw_bound():
    # input 4 is bracketed only from below, 2 LSB above the model's transition
    middles = MODEL_LEVELS / LSB + np.array([0.1, -0.1, 0.2, 0.0, 0.3, -0.2, 0.1, 0.0])
    brackets = hand_brackets(middles, [0.125] * 8)
    brackets[3] = (MODEL_LEVELS[3] + 2 * LSB, None)
    figures = dict(agree.transition_figures(MODEL_LEVELS, brackets, LSB, STEP))
    assert "agree_lsb" not in figures
    assert figures["agree_raw_bound_lsb"] == pytest.approx(2.0, abs=1e-12)
    assert figures["raw_bound_lsb_4"] == pytest.approx(2.0, abs=1e-12)
    assert "diff_lsb_4" not in figures and "raw_diff_lsb_4" not in figures and "half_lsb_4" not in figures
    # the resolved inputs keep their figures, corrected against the resolved ends
    full = hand_brackets(middles, [0.125] * 8)
    reference = dict(agree.transition_figures(MODEL_LEVELS, full, LSB, STEP))
    for number in (1, 2, 3, 5, 6, 7, 8):
        for name in ("diff_lsb", "half_lsb", "raw_diff_lsb"):
            assert figures[f"{name}_{number}"] == pytest.approx(reference[f"{name}_{number}"], abs=1e-12)
    assert figures["below_mv_4"] == pytest.approx((MODEL_LEVELS[3] + 2 * LSB) * 1e3)
    assert "above_mv_4" not in figures


def test_an_unresolved_end_leaves_only_raw_figures():
    middles = MODEL_LEVELS / LSB
    brackets = hand_brackets(middles, [0.125] * 8)
    brackets[0] = (None, MODEL_LEVELS[0] - 3 * LSB)
    figures = dict(agree.transition_figures(MODEL_LEVELS, brackets, LSB, STEP))
    assert "agree_lsb" not in figures
    assert figures["agree_raw_bound_lsb"] == pytest.approx(3.0, abs=1e-12)
    assert not any(name.startswith(("diff_lsb_", "half_lsb_")) for name in figures)
    assert figures["raw_diff_lsb_2"] == pytest.approx(0.0, abs=1e-12)


def test_an_unresolved_transition_near_its_centre_is_an_error():
    brackets = hand_brackets(MODEL_LEVELS / LSB, [0.125] * 8)
    brackets[2] = (MODEL_LEVELS[2], MODEL_LEVELS[2] + LSB)
    with pytest.raises(agree.AgreementError):
        agree.transition_figures(MODEL_LEVELS, brackets, LSB, STEP)


def test_a_fold_stops_the_search():
    # input 3 converts to 315 a tenth of an LSB below its code centre, which converted to 314
    model = ideal_transitions()
    convert, runs = converter_of(model)
    seeds = static.code_centres(model)
    folded = [[(value, code)] for value, code in zip(seeds, convert(seeds))]
    assert folded[2][0][1] == 314
    folded[2].append((seeds[2] - 0.1 * LSB, 315))
    runs.clear()
    with pytest.raises(agree.AgreementError, match="do not rise"):
        agree.search_transitions([model[code] for code in static.CODES], static.CODES, folded, convert, STEP)
    assert not runs


def test_a_folded_bracket_is_refused():
    brackets = hand_brackets(MODEL_LEVELS / LSB, [0.125] * 8)
    low, high = brackets[4]
    brackets[4] = (high, low)
    with pytest.raises(agree.AgreementError, match="do not rise"):
        agree.transition_figures(MODEL_LEVELS, brackets, LSB, STEP)


def test_grid_runs_through_the_seed():
    centres = agree.grid_centres([0.5 * LSB, 10.0 * LSB], [-0.07 * LSB, 9.6 * LSB], STEP)
    assert centres == pytest.approx([0.43 * LSB, 10.1 * LSB])
    with pytest.raises(agree.AgreementError):
        agree.grid_centres([0.0], [0.0, 1.0], STEP)


# The hand-over from the static bench to the search

def test_seed_round_trip(tmp_path):
    agree.write_seed(tmp_path, "/h.spice", "/n.spice", LSB, static.CODES, list(MODEL_LEVELS),
                     list(MODEL_LEVELS - 0.5 * LSB), static.CODES, tmp_path / "model_params.txt")
    header, netlist, lsb, codes, expected, inputs, converted, params = agree.read_seed(tmp_path)
    assert (str(header), str(netlist), lsb, codes, converted) == ("/h.spice", "/n.spice", LSB, static.CODES,
                                                                   static.CODES)
    assert expected == pytest.approx(list(MODEL_LEVELS)) and inputs == pytest.approx(list(MODEL_LEVELS - 0.5 * LSB))
    assert params == tmp_path / "model_params.txt"


def test_seed_must_be_there_and_whole(tmp_path):
    with pytest.raises(agree.AgreementError):
        agree.read_seed(tmp_path)
    (tmp_path / agree.SEED_FILE).write_text('{"header": "h"}')
    with pytest.raises(agree.AgreementError):
        agree.read_seed(tmp_path)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vref = 1.2\ncomparator_offset_mv = -0.166\n")
    assert agree.read_params(path) == {"vref": 1.2, "comparator_offset_mv": -0.166}
    path.write_text("vref = 1.2\nbroken\n")
    with pytest.raises(agree.AgreementError):
        agree.read_params(path)


def test_reason_keeps_simulator_text_out(tmp_path):
    # signoff reads the static bench's log for simulator errors, so a reason never carries ngspice's words
    text = agree.write_reason(tmp_path, "probe deck 2", command_bench.BenchError(
        "ngspice: doAnalyses: TRAN:  Timestep too small; see x/run.log"))
    assert text == "probe deck 2 failed (BenchError)"
    assert "Timestep" not in (tmp_path / agree.REASON_FILE).read_text()
    text = agree.write_reason(tmp_path, "the transition search", agree.AgreementError("codes do not rise\nhere"))
    assert text == "the transition search failed (AgreementError): codes do not rise here"


def test_search_without_a_seed_fails(tmp_path):
    assert agree.main([str(tmp_path)]) == 1
    assert "reading the seed failed" in (tmp_path / agree.FOLDER / agree.REASON_FILE).read_text()


# RV-12: a search that fails or runs long voids the agreement alone

def child(code):
    return [sys.executable, "-c", code]


def test_agreement_takes_the_search_figures(tmp_path):
    figures, reason = static.agreement(tmp_path, 30, ["abs_err_lsb"],
                                       child("print('agree_lsb = 0.31')\nprint('search_decks = 2')"))
    assert reason is None
    assert figures == [("agree_lsb", 0.31), ("search_decks", 2)]
    assert isinstance(figures[1][1], int)


def test_agreement_takes_a_raw_bound(tmp_path):
    figures, reason = static.agreement(tmp_path, 30, [], child("print('agree_raw_bound_lsb = 2.25')"))
    assert reason is None and figures == [("agree_raw_bound_lsb", 2.25)]


def test_failed_search_gives_its_reason(tmp_path):
    code = ("import pathlib, sys\n"
            f"folder = pathlib.Path({str(tmp_path)!r}) / 'agree'\n"
            "folder.mkdir()\n"
            "(folder / 'reason.txt').write_text('probe deck 1 failed (BenchError)\\n')\n"
            "print('agree_lsb = 0.1')\n"
            "print('Timestep too small', file=sys.stderr)\n"
            "sys.exit(1)")
    figures, reason = static.agreement(tmp_path, 30, [], child(code))
    assert figures is None
    assert "exited with 1: probe deck 1 failed (BenchError)" in reason
    assert "Timestep" not in reason
    assert "Timestep too small" in (tmp_path / static.AGREE_LOG).read_text()


def test_search_past_its_cap_is_stopped(tmp_path):
    started = time.monotonic()
    figures, reason = static.agreement(tmp_path, 1, [], child("import time\nprint('agree_lsb = 0.1')\n"
                                                              "time.sleep(60)"))
    assert figures is None
    assert "had not finished after 1 s" in reason
    assert time.monotonic() - started < 20


def test_search_that_ignores_sigterm_is_killed(tmp_path, monkeypatch):
    monkeypatch.setattr(static, "STOP_GRACE_S", 1)
    started = time.monotonic()
    code = "import signal, time\nsignal.signal(signal.SIGTERM, signal.SIG_IGN)\ntime.sleep(60)"
    figures, reason = static.agreement(tmp_path, 1, [], child(code))
    assert figures is None and "had not finished" in reason
    assert time.monotonic() - started < 20


def test_stopped_search_kills_its_simulation(tmp_path):
    # the search's SIGTERM handler raises through subprocess.run, which kills the running simulator
    marker = tmp_path / "pid"
    code = ("import signal, subprocess, sys\n"
            f"sys.path.insert(0, {str(static.ROOT / 'benches')!r})\n"
            "import static_agree\n"
            "signal.signal(signal.SIGTERM, static_agree.stop)\n"
            "process = subprocess.Popen(['sleep', '60'])\n"
            f"open({str(marker)!r}, 'w').write(str(process.pid))\n"
            "try:\n"
            "    process.wait()\n"
            "except static_agree.Stopped:\n"
            "    process.kill()\n"
            "    process.wait()\n"
            "    sys.exit(1)\n")
    figures, reason = static.agreement(tmp_path, 2, [], child(code))
    assert figures is None
    pid = int(marker.read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)


@pytest.mark.parametrize("output, words", [("agree_lsb = 0.1\nagree_lsb = 0.2", "twice"),
                                           ("agree_lsb = nan", "not a figure"),
                                           ("search_decks = 2", "neither"),
                                           ("agree_lsb = 0.1\nabs_err_lsb = 0.3", "code-centre"),
                                           ("Error: something", "not a figure")])
def test_search_output_must_be_figures(tmp_path, output, words):
    figures, reason = static.agreement(tmp_path, 30, ["abs_err_lsb"], child(f"print({output!r})"))
    assert figures is None and words in reason


def test_no_time_left_runs_no_search(tmp_path):
    figures, reason = static.agreement(tmp_path, 0, [], child("raise SystemExit(3)"))
    assert figures is None and "no time" in reason


def test_search_cap_is_well_inside_the_bench_minutes():
    config = tomllib.loads((static.ROOT / "signoff" / "adc.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "static")
    assert bench["command"] == "python3 benches/static_bench.py"
    print(f"search stopped at {static.SEARCH_END_MINUTES} min, bench limit {bench['minutes']} min")
    assert static.SEARCH_END_MINUTES * 60 + 2 * static.STOP_GRACE_S <= (bench["minutes"] - 15) * 60


def test_mismatch_row_reads_the_static_bench():
    config = tomllib.loads((static.ROOT / "signoff" / "adc.toml").read_text())
    assert not any(entry["name"] == "static_mismatch" for entry in config["bench"])
    row = next(entry for entry in config["spec"] if entry["name"] == "static_error_mismatch")
    assert (row["figure"], row["max"], row["samples"], row["corners"]) == ("static.abs_err_lsb", 1.5, 5, ["tt"])


# RV lesser item: the decks are written for 26-clock conversions

def test_decks_take_rsel_0_whatever_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSEL", "2")
    seen = []
    monkeypatch.setattr(command_bench, "compose",
                        lambda title, body, header, netlist, parameters, drop=(): seen.append(parameters) or "")
    agree.probe_deck("h", "n", [0.0, 0.1])
    static.centre_deck("h", "n", [0.001 * index for index in range(1, 9)])
    assert seen == [{"rsel": 0}, {"rsel": 0}]


def stop_at_the_first_deck(folder, name, text):
    raise command_bench.BenchError("stopped at the first deck")


@pytest.mark.parametrize("select, expected", [(0, {"rsel": 0}), (None, {})])
def test_offset_search_takes_its_ramp_select(monkeypatch, tmp_path, select, expected):
    # the static bench names rsel 0, and the ripple bench leaves the run's own to compose
    monkeypatch.setenv("SIGNOFF_RSEL", "1")
    seen = []
    monkeypatch.setattr(command_bench, "compose",
                        lambda title, body, header, netlist, parameters, drop=(): seen.append(parameters) or "")
    monkeypatch.setattr(command_bench, "run_ngspice", stop_at_the_first_deck)
    with pytest.raises(command_bench.BenchError):
        offset.search_offset(tmp_path, "h", "n", "static", select=select)
    assert seen == [expected]
