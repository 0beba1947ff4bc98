"""Known answers for the ADC measurements"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import adc_measure as measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "python" / "adc_post.py"
LSB = 2.4 / 1024

# Code centres of the static-style inputs, with residues 6, 11, 13, 2, 14, 13, 3, 4
STATIC_CODES = [70, 203, 333, 466, 590, 717, 851, 980]


def centre(code):
    return (code - 511.5) * LSB


def quantize(position):
    return int(min(max(math.floor(position), 0), 1023))


def control_code(position, fault=None):
    """Code of the sequence of the conversion control with an ideal comparator.

    position is the input in LSB above the bottom of the range, so the
    transition into code k sits at k.
    """
    word = 0
    for bit in range(5, -1, -1):
        if position >= 16 * (word | 1 << bit):
            word |= 1 << bit

    decisions = [position >= 16 * word + count for count in range(16)]
    inverted = next((count for count, above in enumerate(decisions) if not above), None)

    if inverted is None:
        lsb = 15
    elif fault == "late":
        lsb = inverted
    elif fault == "capture register" and inverted == 15:
        lsb = 15
    else:
        lsb = max(inverted - 1, 0)

    if fault == "reversed":
        lsb = 15 - lsb
    return 16 * word + lsb


def ramp_codes(fault=None, per_code=16):
    positions = np.arange(-2 * per_code, 1026 * per_code) / per_code + 0.5 / per_code
    return np.array([control_code(position, fault) for position in positions])


def write_wrdata(path, codes, vdd=1.8):
    names = ["time", "v(done)"] + [f"v(dout{bit})" for bit in range(9, -1, -1)]
    rows = []
    previous = 0
    for index, code in enumerate(codes):
        load = 29e-6 + 26e-6 * index
        for time, done, value in ((load, 0.0, previous), (load + 1e-9, vdd, code),
                                  (load + 1e-6, vdd, code), (load + 1e-6 + 1e-9, 0.0, code)):
            bits = [vdd * (value >> bit & 1) for bit in range(9, -1, -1)]
            rows.append([time, done] + bits)
        previous = code
    text = " ".join(names) + "\n"
    text += "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


# Worst-case picking

@pytest.mark.parametrize("values", [[0.5, -0.7, 0.1], [-0.7, 0.5, 0.1], [0.1, 0.7, -0.5], [-0.5, 0.1, 0.7]])
def test_worst_abs_either_order(values):
    assert measure.worst_abs(values) == pytest.approx(0.7)


def test_worst_abs_rejects_empty_and_nan():
    with pytest.raises(measure.MeasurementError):
        measure.worst_abs([])
    with pytest.raises(measure.MeasurementError):
        measure.worst_abs([0.1, float("nan")])


# Static error

def test_ideal_quantizer_has_no_static_error():
    inputs = [centre(code) for code in STATIC_CODES]
    codes = [quantize(x / LSB + 512) for x in inputs]
    error, offset, gain = measure.static_error(inputs, LSB, codes)
    assert codes == STATIC_CODES
    assert error == 0.0
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_known_offset_and_gain():
    # Codes 515 + 51 m at inputs 50 m LSB give an error of 3.5 + 0.02 x exactly
    steps = list(range(-9, 10))
    inputs = [50 * step * LSB for step in steps]
    codes = [515 + 51 * step for step in steps]
    error, offset, gain = measure.static_error(inputs, LSB, codes)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(3.5)
    assert gain == pytest.approx(2.0)

    # Reverse the order of the conversions
    error, offset, gain = measure.static_error(inputs[::-1], LSB, codes[::-1])
    assert (error, offset, gain) == pytest.approx((0.0, 3.5, 2.0), abs=1e-9)


def test_negative_offset_sign():
    inputs = [centre(code) for code in STATIC_CODES]
    codes = [code - 2 for code in STATIC_CODES]
    error, offset, gain = measure.static_error(inputs, LSB, codes)
    assert offset == pytest.approx(-2.0)
    assert gain == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bumps, worst", [
    ({2: +2, 5: -3}, 3.0), ({2: -3, 5: +2}, 3.0),
    ({2: +3, 5: -2}, 3.0), ({2: -2, 5: +3}, 3.0),
])
def test_static_error_worst_either_order(bumps, worst):
    inputs = [centre(code) for code in STATIC_CODES]
    codes = [code + bumps.get(index, 0) for index, code in enumerate(STATIC_CODES)]
    error, _, _ = measure.static_error(inputs, LSB, codes)
    assert error == pytest.approx(worst)


def test_static_error_uses_lowest_and_highest_input():
    # Put the endpoints in the middle of the list so that first and last are wrong
    order = [3, 0, 7, 1, 6, 2, 5, 4]
    inputs = [centre(STATIC_CODES[index]) for index in order]
    codes = [STATIC_CODES[index] + (1 if index == 7 else 0) for index in order]
    error, offset, gain = measure.static_error(inputs, LSB, codes)
    span = STATIC_CODES[7] - STATIC_CODES[0]
    assert gain == pytest.approx(100.0 / span)
    assert offset == pytest.approx((511.5 - STATIC_CODES[0]) / span)
    assert error == pytest.approx(max((STATIC_CODES[index] - STATIC_CODES[0]) / span
                                      for index in range(1, 7)))


def test_static_error_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.static_error([0.1], LSB, [560])
    with pytest.raises(measure.MeasurementError):
        measure.static_error([0.1, 0.2], LSB, [560])
    with pytest.raises(measure.MeasurementError):
        measure.static_error([0.1, 0.1], LSB, [560, 560])
    with pytest.raises(measure.MeasurementError):
        measure.static_error([0.1, 0.2], 0.0, [560, 600])


@pytest.mark.parametrize("codes", [
    [1023] * 8, [0] * 8, list(reversed(STATIC_CODES)),
    STATIC_CODES[:3] + [STATIC_CODES[2]] + STATIC_CODES[4:],
])
def test_static_error_rejects_stuck_or_folded_codes(codes):
    # All 1023 would otherwise read as a gain error of -100 % and no static error
    inputs = [centre(code) for code in STATIC_CODES]
    with pytest.raises(measure.MeasurementError, match="rise"):
        measure.static_error(inputs, LSB, codes)


def test_static_error_allows_equal_codes_of_close_inputs():
    inputs = [centre(100), centre(100) + 0.4 * LSB, centre(900)]
    error, _, _ = measure.static_error(inputs, LSB, [100, 100, 900])
    assert error == pytest.approx(0.4, abs=1e-9)


# Faults of the conversion control

def test_control_model_is_ideal():
    for position in np.arange(-3, 1027, 0.25):
        assert control_code(position) == quantize(position)


def test_reversed_ramp_fails_static_error():
    inputs = [centre(code) for code in STATIC_CODES]
    codes = [control_code(x / LSB + 512, "reversed") for x in inputs]
    error, _, _ = measure.static_error(inputs, LSB, codes)
    print(f"reversed ramp: static error {error:.2f} LSB")
    assert error > 1.5


def test_late_capture_fails_dnl():
    dnl, _, missing = measure.histogram_linearity(ramp_codes("late"))
    print(f"late capture: worst DNL {measure.worst_abs(dnl):.3f} LSB, {len(missing)} missing codes")
    assert np.min(dnl) == pytest.approx(-1.0)
    assert measure.worst_abs(dnl) > 0.9
    assert missing == [16 * word for word in range(1, 64)]

    # A code error of one LSB at most is within the static limit
    inputs = [centre(code) for code in STATIC_CODES]
    codes = [control_code(x / LSB + 512, "late") for x in inputs]
    error, _, _ = measure.static_error(inputs, LSB, codes)
    assert error <= 1.5


def test_capture_register_fails_dnl():
    dnl, _, missing = measure.histogram_linearity(ramp_codes("capture register"))
    assert missing == [16 * word + 14 for word in range(64)]
    assert measure.worst_abs(dnl) > 0.9


# Linearity

def test_ideal_ramp_linearity():
    dnl, inl, missing = measure.histogram_linearity(ramp_codes())
    assert dnl.size == 1022
    assert measure.worst_abs(dnl) == pytest.approx(0.0, abs=1e-12)
    assert measure.worst_abs(inl) == pytest.approx(0.0, abs=1e-9)
    assert missing == []


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_histogram_worst_either_order(wide, narrow):
    counts = np.full(1024, 100)
    counts[wide] = 150
    counts[narrow] = 30
    codes = np.repeat(np.arange(1024), counts)
    dnl, inl, missing = measure.histogram_linearity(codes)
    mean = (100 * 1020 + 150 + 30) / 1022
    assert dnl[wide - 1] == pytest.approx(150 / mean - 1)
    assert dnl[narrow - 1] == pytest.approx(30 / mean - 1)
    assert measure.worst_abs(dnl) == pytest.approx(1 - 30 / mean)
    assert missing == []


def test_transition_linearity_known_step():
    transitions = np.arange(1, 1024, dtype=float)
    transitions[512:] += 0.5
    dnl, inl = measure.transition_linearity(transitions)
    mean = 1022.5 / 1022
    assert dnl[511] == pytest.approx(1.5 / mean - 1)
    assert measure.worst_abs(dnl) == pytest.approx(1.5 / mean - 1)
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert measure.worst_abs(inl) == pytest.approx(0.25, abs=1e-3)


def test_histogram_needs_overdriven_ramp():
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(np.arange(1, 1023))
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(np.array([0, 1024]))


# Ripple

@pytest.mark.parametrize("codes, spread, shift", [
    ([512, 513, 511, 512, 514], 3.0, 0.5),
    ([512, 514, 512, 511, 513], 3.0, 0.5),
    ([512, 511, 510, 511, 509], 3.0, -1.75),
    ([509, 511, 510, 511, 512], 3.0, 2.0),
])
def test_ripple_figures(codes, spread, shift):
    assert measure.ripple_figures(codes) == pytest.approx((spread, shift))


def test_ripple_counts_quiet_code():
    # Four equal rippled codes away from the quiet one still spread
    assert measure.ripple_figures([512, 515, 515, 515, 515]) == pytest.approx((3.0, 3.0))


# SNDR

def sine_codes(bits, count=4096, cycles=127, amplitude=1.0):
    index = np.arange(count)
    half = 2 ** (bits - 1)
    levels = half + amplitude * (half - 1e-6) * np.sin(2 * np.pi * cycles * index / count + 0.3)
    return np.clip(np.floor(levels), 0, 2 ** bits - 1)


@pytest.mark.parametrize("bits", [8, 10, 12])
def test_ideal_quantizer_sndr(bits):
    sndr, signal_bin = measure.sndr_db(sine_codes(bits))
    print(f"{bits} bits: SNDR {sndr:.2f} dB")
    assert signal_bin == 127
    assert sndr == pytest.approx(6.02 * bits + 1.76, abs=0.25)


def test_sndr_half_amplitude():
    sndr, _ = measure.sndr_db(sine_codes(10, amplitude=0.5))
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 6.02, abs=0.3)


@pytest.mark.parametrize("big, small", [(127, 401), (401, 127)])
def test_sndr_picks_larger_tone(big, small):
    index = np.arange(4096)
    codes = 1000 * np.sin(2 * np.pi * big * index / 4096) + 10 * np.sin(2 * np.pi * small * index / 4096)
    sndr, signal_bin = measure.sndr_db(codes)
    assert signal_bin == big
    assert sndr == pytest.approx(40.0, abs=1e-6)


def test_sndr_excludes_dc():
    index = np.arange(4096)
    codes = 5000 + 100 * np.sin(2 * np.pi * 127 * index / 4096) + 1 * np.sin(2 * np.pi * 900 * index / 4096)
    sndr, signal_bin = measure.sndr_db(codes)
    assert signal_bin == 127
    assert sndr == pytest.approx(40.0, abs=1e-6)


# Waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [5, 1023, 0])
    columns = measure.read_wrdata(path)
    assert list(columns)[:3] == ["time", "v(done)", "v(dout9)"]
    assert columns["time"][1] == pytest.approx(29e-6 + 1e-9)
    assert columns["v(dout0)"][1] == pytest.approx(1.8)


def test_decode_reads_middle_of_done(tmp_path):
    # dout moves on the rising edge of done, so a read at that edge would lag one code
    path = tmp_path / "codes.txt"
    codes = [700, 5, 1023, 0, 512, 511]
    write_wrdata(path, codes)
    assert list(measure.decode_codes(measure.read_wrdata(path), 1.8)) == codes


def test_decode_drops_unfinished_pulse(tmp_path):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [700, 5, 9])
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1]) + "\n")
    assert list(measure.decode_codes(measure.read_wrdata(path), 1.8)) == [700, 5]


def test_decode_uses_supply_threshold(tmp_path):
    # At 1.2 V logic levels a 1.8 V threshold would see no done pulse at all
    path = tmp_path / "codes.txt"
    write_wrdata(path, [300, 301], vdd=1.2)
    assert list(measure.decode_codes(measure.read_wrdata(path), 1.2)) == [300, 301]
    with pytest.raises(measure.MeasurementError):
        measure.decode_codes(measure.read_wrdata(path), 3.0)


def broken_wrdata(tmp_path, kind):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [700, 5, 9])
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "header only":
        path.write_text(lines[0] + "\n")
    elif kind == "truncated":
        path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    elif kind == "garbled value":
        lines[5] = lines[5].replace("1.80000000e+00", "1.8000x000e+00", 1)
        path.write_text("\n".join(lines) + "\n")
    elif kind == "no header":
        path.write_text("\n".join(lines[1:]) + "\n")
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "header only", "truncated", "garbled value", "no header"])
def test_read_wrdata_rejects(tmp_path, kind):
    path = broken_wrdata(tmp_path, kind)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path)


def test_repeated_time_keeps_later_sample():
    columns = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(done)": np.array([0.0, 5.0, 7.0, 9.0])}
    kept = measure.drop_repeated_times(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v(done)"]) == [0.0, 7.0, 9.0]


def test_repeated_time_at_end_keeps_later_sample():
    columns = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "v(done)": np.array([1.0, 2.0, 3.0, 4.0])}
    kept = measure.drop_repeated_times(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v(done)"]) == [1.0, 2.0, 4.0]


def test_decode_accepts_repeated_time(tmp_path):
    # Repeat the sample at the middle of the second done pulse, the first copy holding a wrong code
    path = tmp_path / "codes.txt"
    codes = [700, 5, 1023, 0]
    write_wrdata(path, codes)
    lines = path.read_text().splitlines()
    row = lines[6].split()
    assert float(row[1]) == pytest.approx(1.8)
    wrong = row[:2] + [f"{1.8 * (0b1010101010 >> bit & 1):.8e}" for bit in range(9, -1, -1)]
    lines.insert(6, " ".join(wrong))
    path.write_text("\n".join(lines) + "\n")
    columns = measure.read_wrdata(path)
    assert np.count_nonzero(np.diff(columns["time"]) == 0) == 1
    assert list(measure.decode_codes(columns, 1.8)) == codes


def test_decode_rejects_decreasing_time(tmp_path):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [700, 5, 9])
    lines = path.read_text().splitlines()
    lines[6], lines[7] = lines[7], lines[6]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="time decreases"):
        measure.decode_codes(measure.read_wrdata(path), 1.8)


def test_decode_rejects_missing_column(tmp_path):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [700, 5])
    columns = measure.read_wrdata(path)
    del columns["v(dout3)"]
    with pytest.raises(measure.MeasurementError, match="dout3"):
        measure.decode_codes(columns, 1.8)


def test_decode_rejects_no_done(tmp_path):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [700, 5])
    columns = measure.read_wrdata(path)
    columns["v(done)"] = np.zeros_like(columns["v(done)"])
    with pytest.raises(measure.MeasurementError, match="done"):
        measure.decode_codes(columns, 1.8)


def test_decode_rejects_garbled_bit(tmp_path):
    path = tmp_path / "codes.txt"
    write_wrdata(path, [700, 5])
    columns = measure.read_wrdata(path)
    columns["v(dout2)"][5:7] = 0.9
    with pytest.raises(measure.MeasurementError, match="dout2"):
        measure.decode_codes(columns, 1.8)


# Post script

def post(mode, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(POST), mode], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


POST_CASES = {
    "convert": ["abs_err_lsb = 0.666667",
                "code_1 = 128", "code_2 = 385", "code_3 = 640", "code_4 = 897"],
    "static": ["abs_err_lsb = 0.714286", "offset_lsb = 0.498326", "gain_err_pct = 0.334821",
               "code_1 = 577", "code_2 = 63", "code_3 = 962", "code_4 = 192",
               "code_5 = 833", "code_6 = 320", "code_7 = 705", "code_8 = 449"],
    "ripple": ["spread_lsb = 3", "shift_lsb = 0.5",
               "code_0 = 512", "code_1 = 513", "code_2 = 511", "code_3 = 512", "code_4 = 514"],
}


@pytest.mark.parametrize("mode", sorted(POST_CASES))
def test_post_figures(mode):
    result = post(mode, CASES / f"post_{mode}")
    assert result.returncode == 0
    assert result.stdout.splitlines() == POST_CASES[mode]


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit_log(folder, old, new):
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def broken_case(tmp_path, kind):
    folder = copy_case(tmp_path, "post_convert")
    if kind == "garbled bit":
        return CASES / "post_garbled"
    if kind == "no run.log":
        (folder / "run.log").unlink()
    elif kind == "no codes.txt":
        (folder / "codes.txt").unlink()
    elif kind == "no lsb_v":
        edit_log(folder, "lsb_v =", "lsb =")
    elif kind == "no dvdd":
        edit_log(folder, "dvdd = 1.800000e+00", "")
    elif kind == "no warmup":
        edit_log(folder, "warmup = 1.000000e+00", "")
    elif kind == "fractional warmup":
        edit_log(folder, "warmup = 1.000000e+00", "warmup = 1.5")
    elif kind == "fewer codes than inputs":
        edit_log(folder, "lsb_v =", "input_5 = 0.5\nlsb_v =")
    elif kind == "gap in inputs":
        edit_log(folder, "input_3", "input_7")
    elif kind == "unparsed input":
        edit_log(folder, "input_2 = -2.988281250e-01", "input_2 = -2.98828125O-01")
    elif kind == "conflicting input":
        edit_log(folder, "lsb_v =", "input_1 = 0.2\nlsb_v =")
    elif kind == "empty codes.txt":
        (folder / "codes.txt").write_text("")
    return folder


@pytest.mark.parametrize("kind", [
    "garbled bit", "no run.log", "no codes.txt", "no lsb_v", "no dvdd", "no warmup",
    "fractional warmup", "fewer codes than inputs", "gap in inputs", "unparsed input",
    "conflicting input", "empty codes.txt",
])
def test_post_rejects(tmp_path, kind):
    result = post("static", broken_case(tmp_path, kind))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "adc_post" in result.stderr


def test_post_needs_run_folder_and_mode():
    result = post("convert", None)
    assert result.returncode != 0 and result.stdout == ""
    result = post("power", CASES / "post_convert")
    assert result.returncode != 0 and result.stdout == ""


def test_post_rejects_stuck_codes(tmp_path):
    folder = copy_case(tmp_path, "post_convert")
    write_wrdata(folder / "codes.txt", [1023] * 5)
    result = post("convert", folder)
    assert result.returncode != 0 and result.stdout == ""


def test_post_ripple_needs_rippled_codes(tmp_path):
    folder = copy_case(tmp_path, "post_ripple")
    edit_log(folder, "warmup = 1", "warmup = 2")
    result = post("ripple", folder)
    assert result.returncode != 0 and result.stdout == ""


# Full-scale and over-range codes

RANGE_FIGURES = ["abs_err_lsb = 0.666667",
                 "code_1 = 128", "code_2 = 385", "code_3 = 640", "code_4 = 897",
                 "range_code_errors = 0",
                 "range_code_1 = 1023", "range_code_2 = 0", "range_code_3 = 1023", "range_code_4 = 0"]


def test_post_range_codes_right():
    print("codes 1023, 0, 1023 and 0 at +1.2, -1.2, +1.3 and -1.3 V read no error")
    result = post("convert", CASES / "post_range")
    assert result.returncode == 0
    assert result.stdout.splitlines() == RANGE_FIGURES


@pytest.mark.parametrize("range_codes, errors", [
    ([1022, 0, 1023, 0], 1),
    ([1023, 1, 1023, 0], 1),
    ([1023, 0, 1023, 1], 1),
    ([1, 1022, 1023, 0], 2),
    ([0, 1023, 0, 1023], 4),
])
def test_post_range_code_errors(tmp_path, range_codes, errors):
    print(f"range codes {range_codes} hold {errors} errors")
    folder = copy_case(tmp_path, "post_range")
    write_wrdata(folder / "codes.txt", [700, 128, 385, 640, 897] + range_codes)
    result = post("convert", folder)
    assert result.returncode == 0
    assert f"range_code_errors = {errors}" in result.stdout.splitlines()
    assert "abs_err_lsb = 0.666667" in result.stdout.splitlines()


def test_post_range_dc_error_ignores_range_codes(tmp_path):
    print("the DC error stays that of the four DC inputs whatever the range codes")
    folder = copy_case(tmp_path, "post_range")
    write_wrdata(folder / "codes.txt", [700, 128, 385, 640, 897, 512, 512, 512, 512])
    result = post("convert", folder)
    assert result.returncode == 0
    assert "abs_err_lsb = 0.666667" in result.stdout.splitlines()
    assert "range_code_errors = 4" in result.stdout.splitlines()


@pytest.mark.parametrize("kind", ["missing conversion", "zero input", "gap in range inputs", "unparsed range input"])
def test_post_range_rejects(tmp_path, kind):
    folder = copy_case(tmp_path, "post_range")
    if kind == "missing conversion":
        write_wrdata(folder / "codes.txt", [700, 128, 385, 640, 897, 1023, 0, 1023])
    elif kind == "zero input":
        edit_log(folder, "range_2 = -1.200000000e+00", "range_2 = 0")
    elif kind == "gap in range inputs":
        edit_log(folder, "range_3 =", "range_5 =")
    elif kind == "unparsed range input":
        edit_log(folder, "range_4 = -1.300000000e+00", "range_4 = -1.3OOe+00")
    result = post("convert", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "adc_post" in result.stderr


def test_range_code_errors_known_answers():
    import adc_post
    assert adc_post.range_code_errors([1.2, -1.2], [1023, 0]) == 0
    assert adc_post.range_code_errors([-1.2, 1.2], [0, 1023]) == 0
    assert adc_post.range_code_errors([1.2, -1.2], [0, 1023]) == 2
    assert adc_post.range_code_errors([1.3], [1022]) == 1
    assert adc_post.range_code_errors([-1.3], [1]) == 1
    with pytest.raises(adc_post.PostError):
        adc_post.range_code_errors([1.2, -1.2], [1023])


@pytest.mark.parametrize("kind", ["no range_count", "fractional range_count", "fewer range inputs than range_count"])
def test_post_range_needs_its_count(tmp_path, kind):
    folder = copy_case(tmp_path, "post_range")
    if kind == "no range_count":
        edit_log(folder, "range_count = 4", "")
    elif kind == "fractional range_count":
        edit_log(folder, "range_count = 4", "range_count = 3.5")
    else:
        edit_log(folder, "range_count = 4", "range_count = 5")
    result = post("convert", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "adc_post" in result.stderr
