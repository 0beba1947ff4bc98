"""Known answers for the model record measurements"""

import numpy as np
import pytest

import adc_measure
import model_measure as measure
from adc_measure import MeasurementError
from test_adc_measure import control_code

CASES = measure.CODES


def transitions_of(convert, steps=12):
    """Transition levels of a code function of the input in LSB, by bisection."""
    levels = []
    low = -4.0
    for target in range(1, CASES):
        high = low + 2.0
        while convert(high) < target:
            low, high = high, high + 2.0
            assert high < CASES + 8, f"code {target} never reached"
        for _ in range(steps):
            middle = (low + high) / 2
            if convert(middle) >= target:
                high = middle
            else:
                low = middle
        levels.append(high)
    return np.array(levels)


# SNDR of a full-scale sine

def test_ideal_quantizer_sndr_within_a_tenth():
    index = np.arange(4096)
    levels = 512 + 512 * np.sin(2 * np.pi * 107 * index / 4096 + 0.2)
    codes = np.clip(np.floor(levels), 0, 1023)
    sndr, signal_bin = adc_measure.sndr_db(codes)
    print(f"ideal 10-bit quantizer: SNDR {sndr:.3f} dB")
    assert signal_bin == 107
    assert abs(sndr - (6.02 * 10 + 1.76)) < 0.1


def test_nine_bit_quantizer_reads_six_db_lower():
    index = np.arange(4096)
    levels = 256 + 256 * np.sin(2 * np.pi * 107 * index / 4096 + 0.2)
    codes = 2 * np.clip(np.floor(levels), 0, 511)
    sndr, _ = adc_measure.sndr_db(codes)
    assert abs(sndr - (6.02 * 9 + 1.76)) < 0.1


def test_spectrum_full_scale_tone_reads_zero_dbfs():
    index = np.arange(4096)
    codes = 512 + 512 * np.sin(2 * np.pi * 107 * index / 4096)
    power = measure.spectrum_dbfs(codes)
    assert power[107] == pytest.approx(0.0, abs=0.01)
    half = measure.spectrum_dbfs(512 + 256 * np.sin(2 * np.pi * 107 * index / 4096))
    assert half[107] == pytest.approx(-6.02, abs=0.01)
    assert power[0] < -200


# DNL and INL from transitions

def test_ideal_transitions_have_no_dnl():
    dnl, inl = measure.seed_linearity(transitions_of(lambda position: control_code(position)))
    assert measure.worst_signed(dnl) == pytest.approx(0.0, abs=0.01)
    assert measure.worst_signed(inl) == pytest.approx(0.0, abs=0.01)


def test_late_capture_caught():
    dnl, _ = measure.seed_linearity(transitions_of(lambda position: control_code(position, "late")))
    worst = measure.worst_signed(dnl)
    print(f"late capture: worst DNL {worst:.3f} LSB")

    # each group's lowest code is missing and its top code is twice as wide
    assert abs(worst) == pytest.approx(1.0, abs=0.05)
    assert measure.dnl_of_code(dnl, 16) == pytest.approx(-1.0, abs=0.05)
    assert measure.dnl_of_code(dnl, 31) == pytest.approx(1.0, abs=0.05)


def test_reversed_ramp_caught():
    # A reversed count enters the top code of each group first, so most codes of
    # the group read zero width and one of them the whole group.
    # Past full scale the reversed count falls back to the group's lowest code,
    # so the top group is left as the ideal control gives it.
    def reversed_code(position):
        return control_code(position, "reversed" if position < CASES - 16 else None)

    dnl, _ = measure.seed_linearity(transitions_of(reversed_code))
    print(f"reversed ramp: DNL from {min(dnl):.2f} to {max(dnl):.2f} LSB")
    assert measure.dnl_of_code(dnl, 17) == pytest.approx(-1.0, abs=0.05)
    assert max(dnl[16:32]) > 13.0


def test_wide_code_reads_its_step():
    levels = np.arange(1, CASES, dtype=float)
    levels[600:] += 0.5
    dnl, inl = measure.seed_linearity(levels)
    assert measure.dnl_of_code(dnl, 600) == pytest.approx(0.5, abs=0.01)
    assert measure.worst_signed(dnl) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("values, worst", [([0.3, -0.7], -0.7), ([-0.7, 0.3], -0.7),
                                           ([0.8, -0.2], 0.8), ([-0.2, 0.8], 0.8)])
def test_worst_signed_either_order(values, worst):
    assert measure.worst_signed(values) == worst


@pytest.mark.parametrize("seeds, worst", [({1: (0.2, 0.1), 2: (-0.6, 0.3)}, 2),
                                          ({1: (-0.6, 0.3), 2: (0.2, 0.1)}, 1)])
def test_worst_seed_either_order(seeds, worst):
    assert measure.worst_seed(seeds) == worst


def test_worst_signed_rejects_empty_and_nan():
    with pytest.raises(MeasurementError):
        measure.worst_signed([])
    with pytest.raises(MeasurementError):
        measure.worst_signed([0.1, float("nan")])


# Record files

def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n511\n1023\n")
    assert list(measure.read_codes(path)) == [0, 511, 1023]


@pytest.mark.parametrize("text", ["", "12\n-3\n", "12\nabc\n", "1024\n", "1.5\n"])
def test_read_codes_rejects_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_codes(path)


def test_read_codes_rejects_missing_and_short(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_codes(tmp_path / "none.txt")
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\n")
    with pytest.raises(MeasurementError):
        measure.read_codes(path, count=3)


def test_read_transitions(tmp_path):
    path = tmp_path / "transitions.txt"
    path.write_text("".join(f"{level:.6e}\n" for level in np.arange(1, CASES) * 1e-3))
    assert measure.read_transitions(path)[0] == pytest.approx(1e-3)


@pytest.mark.parametrize("kind", ["missing", "short", "garbled", "falling", "nan"])
def test_read_transitions_rejects(tmp_path, kind):
    levels = [f"{level:.6e}" for level in np.arange(1, CASES) * 1e-3]
    if kind == "short":
        levels = levels[:-1]
    elif kind == "garbled":
        levels[10] = "1.0e-3x"
    elif kind == "falling":
        levels[10], levels[11] = levels[11], levels[10]
    elif kind == "nan":
        levels[5] = "nan"
    path = tmp_path / "transitions.txt"
    if kind != "missing":
        path.write_text("\n".join(levels) + "\n")
    with pytest.raises(MeasurementError):
        measure.read_transitions(path)
