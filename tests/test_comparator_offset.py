"""Known answers for the comparator offset search"""

import pytest

import comparator_offset as offset


def search_log(threshold, bracket=0.06, steps=13, reversed_sense=False):
    """Log lines of a bisection against an ideal comparator with the given threshold"""
    lines = []
    low, high = -bracket, bracket
    probes = [low, high]
    for index in range(steps + 2):
        if index >= 2:
            probes.append((low + high) / 2)
        probe = probes[index]
        decided = probe >= threshold
        if reversed_sense:
            decided = not decided
        lines.append(f"probe_{index} = {probe:.10g}")
        lines.append(f"decision_{index} = {int(decided)}")
        if index >= 2:
            if decided:
                high = probe
            else:
                low = probe
    return lines


def preamp_log(input_offset, gain, again=None):
    def output(value):
        return gain * (value - input_offset)
    zero = output(0.0)
    return [f"preamp_out_zero = {zero:.10g}",
            f"preamp_out_plus = {output(1e-3):.10g}",
            f"preamp_out_minus = {output(-1e-3):.10g}",
            f"preamp_out_again = {zero if again is None else again:.10g}"]


def flip(line):
    name, value = line.split(" = ")
    return f"{name} = {1 - int(value)}"


def results(text):
    return dict(offset.figures(text))


def test_threshold_found():
    print("ideal comparator flipping at +7.3 mV, preamp offset +5 mV at gain 5")
    text = "\n".join(preamp_log(5e-3, 5.0) + search_log(7.3e-3))
    found = results(text)
    assert found["offset_mv"] == pytest.approx(7.3, abs=0.02)
    assert found["preamp_mv"] == pytest.approx(5.0, abs=1e-6)
    assert found["latch_mv"] == pytest.approx(2.3, abs=0.02)
    assert found["preamp_gain"] == pytest.approx(5.0, rel=1e-6)


def test_negative_threshold_and_split_sign():
    print("flip at -12.5 mV, preamp offset +3 mV, so the latch holds -15.5 mV")
    text = "\n".join(preamp_log(3e-3, 4.0) + search_log(-12.5e-3))
    found = results(text)
    assert found["offset_mv"] == pytest.approx(-12.5, abs=0.02)
    assert found["preamp_mv"] == pytest.approx(3.0, abs=1e-6)
    assert found["latch_mv"] == pytest.approx(-15.5, abs=0.02)


def test_reversed_sense_fails():
    print("a comparator whose decision is reversed must not give an offset")
    text = "\n".join(preamp_log(0.0, 5.0) + search_log(1e-3, reversed_sense=True))
    with pytest.raises(offset.OffsetError, match="bracket"):
        offset.figures(text)


def test_flip_outside_bracket_fails():
    print("a flip beyond the bracket must fail")
    text = "\n".join(preamp_log(0.0, 5.0) + search_log(0.08))
    with pytest.raises(offset.OffsetError, match="bracket"):
        offset.figures(text)


def test_nonmonotonic_decisions_fail():
    lines = preamp_log(0.0, 5.0) + search_log(2e-3)
    flipped = [flip(line) if line.startswith("decision_4 ") else line for line in lines]
    assert flipped != lines
    with pytest.raises(offset.OffsetError):
        offset.figures("\n".join(flipped))


def test_short_search_fails():
    text = "\n".join(preamp_log(0.0, 5.0) + search_log(2e-3, steps=3))
    with pytest.raises(offset.OffsetError, match="wide"):
        offset.figures(text)


def test_redrawn_mismatch_fails():
    print("a preamp output that moves between resets means the sample was drawn again")
    text = "\n".join(preamp_log(4e-3, 5.0, again=0.0) + search_log(4e-3))
    with pytest.raises(offset.OffsetError, match="moved"):
        offset.figures(text)


@pytest.mark.parametrize("drop", ["preamp_out_plus", "probe_5", "decision_0"])
def test_missing_line_fails(drop):
    lines = [line for line in preamp_log(1e-3, 5.0) + search_log(1e-3) if not line.startswith(drop + " ")]
    with pytest.raises(offset.OffsetError):
        offset.figures("\n".join(lines))


def test_garbled_decision_fails():
    lines = preamp_log(1e-3, 5.0) + search_log(1e-3)
    lines = ["decision_3 = 0.5" if line.startswith("decision_3 ") else line for line in lines]
    with pytest.raises(offset.OffsetError, match="not 0 or 1"):
        offset.figures("\n".join(lines))


def test_empty_log_fails():
    with pytest.raises(offset.OffsetError):
        offset.figures("")


def test_deck_holds_the_search():
    deck = offset.deck_text("header.spice", "cells.spice", "kit.spice")
    assert deck.count("alterparam vtest=$probe_value") == offset.STEPS + 2
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert deck.rstrip().endswith(".end")
