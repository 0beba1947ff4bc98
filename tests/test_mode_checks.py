"""Conversion lengths against the ramp select"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import adc_measure
import adc_post

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "python" / "adc_post.py"
LSB = 2.4 / 1024
DONE_DELAY = 4e-9

# The mode-change deck's changes and inputs, by code centre
CHANGES = [(34.25, 2), (132.25, 1)]
RULE_CLOCKS = [26, 26, 16, 16, 16, 16, 16, 16, 19, 19, 19, 19]
CHANGE_INPUTS = [640, 640, 640, 128, 384, 896, 640, 640, 640, 128, 384, 896]
CHANGE_CODES = [645, 645, 645, 112, 379, 912, 645, 645, 645, 112, 379, 912]


def centre(code):
    return (code - 511.5) * LSB


def write_record(path, clocks, codes=None, vdd=1.8, columns="codes"):
    """wrdata of done (and dout) with a conversion of each length from reset

    Done rises a few ns after each clk edge and stays high for one clock, and the
    record ends 1.5 us after the last rise.
    """
    codes = codes if codes is not None else [512] * len(clocks)
    names = ["time", "v(done)"] + ([f"v(dout{bit})" for bit in range(9, -1, -1)] if columns == "codes" else [])
    rows = []

    def row(time, done, code):
        bits = [vdd * (code >> bit & 1) for bit in range(9, -1, -1)] if columns == "codes" else []
        rows.append([time, done] + bits)

    edge = 3e-6
    previous = 0
    row(0.0, 0.0, previous)
    for count, code in zip(clocks, codes):
        edge += count * 1e-6
        row(edge + DONE_DELAY, 0.0, previous)
        row(edge + DONE_DELAY + 1e-9, vdd, code)
        row(edge + 1e-6 + DONE_DELAY, vdd, code)
        row(edge + 1e-6 + DONE_DELAY + 1e-9, 0.0, code)
        previous = code
    row(edge + 1.5e-6, 0.0, previous)
    text = " ".join(names) + "\n"
    text += "\n".join(" ".join(f"{value:.8e}" for value in values) for values in rows) + "\n"
    path.write_text(text)


def write_log(path, lines):
    path.write_text("\n".join(["Circuit: adc bench", ""] + lines + ["ngspice-45 done", ""]))


def post(mode, folder):
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(POST), mode], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


# Rule of a select change

@pytest.mark.parametrize("start, clocks", [(0, 26), (1, 19), (2, 16), (3, 26)])
def test_selects_without_change(start, clocks):
    print(f"rsel {start:02b} held: 26 clocks from reset, then {clocks}")
    selects = adc_post.conversion_selects(start, [], 4)
    assert [adc_post.CLOCKS[select] for select in selects] == [26, clocks, clocks, clocks]


def test_selects_of_the_deck():
    print("00 to 10 in a SAR clock and 10 to 01 in clock 13 of 16 give the deck's lengths")
    selects = adc_post.conversion_selects(0, CHANGES, len(RULE_CLOCKS))
    assert selects == [0, 0, 2, 2, 2, 2, 2, 2, 1, 1, 1, 1]
    assert [adc_post.CLOCKS[select] for select in selects] == RULE_CLOCKS


@pytest.mark.parametrize("clock, applies", [(0, 2), (5, 2), (22, 2), (23, 3), (25, 3)])
def test_change_in_a_26_clock_conversion(clock, applies):
    print(f"a change in clock {clock} of conversion 1 (26 clocks) applies from conversion {applies}")
    selects = adc_post.conversion_selects(0, [(29 + clock + 0.25, 2)], 5)
    assert selects.index(2) == applies


@pytest.mark.parametrize("clock, applies", [(12, 3), (13, 4), (15, 4)])
def test_change_in_a_16_clock_conversion(clock, applies):
    print(f"a change in clock {clock} of conversion 2 (16 clocks) applies from conversion {applies}")
    selects = adc_post.conversion_selects(2, [(45 + clock + 0.75, 1)], 6)
    assert selects.index(1) == applies


@pytest.mark.parametrize("time, applies", [(1.5, 1), (25.25, 1), (26.25, 2)])
def test_change_in_reset_and_the_first_conversion(time, applies):
    print(f"a change at {time} us, in reset or conversion 0, applies from conversion {applies}")
    selects = adc_post.conversion_selects(0, [(time, 1)], 4)
    assert selects[0] == 0
    assert selects.index(1) == applies


def test_change_rule_refuses_what_it_does_not_cover():
    print("a change at a clk edge, two changes in one conversion and a select of 4 are refused")
    with pytest.raises(adc_post.PostError, match="too near"):
        adc_post.conversion_selects(0, [(34.02, 2)], 4)
    with pytest.raises(adc_post.PostError, match="2 select changes"):
        adc_post.conversion_selects(0, [(34.25, 2), (40.25, 1)], 4)
    with pytest.raises(adc_post.PostError, match="ramp select"):
        adc_post.conversion_selects(0, [(34.25, 4)], 4)
    with pytest.raises(adc_post.PostError, match="ramp select"):
        adc_post.conversion_selects(5, [], 4)


def test_done_rises_at_half_supply(tmp_path):
    print("done pulses after 26, 19 and 19 clocks rise at 29, 48 and 67 us, the last one still high at the end")
    path = tmp_path / "done.txt"
    write_record(path, [26, 19, 19], columns="done")
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    rises = adc_measure.done_rises(adc_measure.read_wrdata(path), 1.8)
    assert list(rises * 1e6) == pytest.approx([29.0045, 48.0045, 67.0045], abs=1e-6)
    assert adc_post.conversion_clocks(rises) == [26, 19, 19]


def test_done_rises_refuses_a_flat_or_missing_done(tmp_path):
    print("a record whose done never rises, or has no done column, is refused")
    path = tmp_path / "done.txt"
    path.write_text("time v(done)\n0 0\n1e-6 0\n2e-6 0\n")
    with pytest.raises(adc_measure.MeasurementError, match="no rising edge"):
        adc_measure.done_rises(adc_measure.read_wrdata(path), 1.8)
    path.write_text("time v(dout0)\n0 0\n1e-6 1.8\n")
    with pytest.raises(adc_measure.MeasurementError, match="no column"):
        adc_measure.done_rises(adc_measure.read_wrdata(path), 1.8)


def test_conversion_clocks_from_done():
    print("done at 29, 48 and 67 us reads 26, 19 and 19 clocks; done at 48.5 us is refused")
    assert adc_post.conversion_clocks([29.004e-6, 48.004e-6, 67.004e-6]) == [26, 19, 19]
    with pytest.raises(adc_post.PostError, match="away from every rising clk edge"):
        adc_post.conversion_clocks([29.004e-6, 48.5e-6])


# Done spacing in the convert, static and probe decks

def convert_folder(tmp_path, select, clocks, codes):
    folder = tmp_path / "convert"
    folder.mkdir()
    lines = ["warmup = 1", *[f"input_{index} = {centre(code):.9e}" for index, code in enumerate([128, 384, 640, 896], 1)],
             f"lsb_v = {LSB:.9e}", "dvdd = 1.800000e+00", "range_count = 0", f"ramp_select = {select:.5e}"]
    write_log(folder / "run.log", lines)
    write_record(folder / "codes.txt", clocks, codes)
    return folder


@pytest.mark.parametrize("select", [0, 1, 2, 3])
def test_convert_in_its_mode(tmp_path, select):
    clocks = adc_post.CLOCKS[select]
    print(f"rsel {select:02b}: 26 clocks, then four of {clocks}, pass")
    result = post("convert", convert_folder(tmp_path, select, [26] + [clocks] * 4, [700, 128, 385, 640, 897]))
    assert result.returncode == 0
    assert "abs_err_lsb = 0.666667" in result.stdout.splitlines()
    assert f"at rsel {select:02b}" in result.stderr


@pytest.mark.parametrize("select, clocks", [(1, [26] * 5), (2, [26] + [19] * 4), (0, [26] + [16] * 4),
                                             (1, [19] * 5), (1, [26, 19, 19, 26, 19])])
def test_convert_in_another_mode_fails(tmp_path, select, clocks):
    print(f"rsel {select:02b} with conversions of {clocks} clocks fails")
    result = post("convert", convert_folder(tmp_path, select, clocks, [700, 128, 385, 640, 897]))
    assert result.returncode != 0 and result.stdout == ""
    assert f"done spacing does not follow rsel {select:02b}" in result.stderr


def test_convert_with_too_few_conversions_fails(tmp_path):
    print("rsel 01 with the last input not converted fails")
    result = post("convert", convert_folder(tmp_path, 1, [26, 19, 19, 19], [700, 128, 385, 640]))
    assert result.returncode != 0 and result.stdout == ""
    assert "3 conversions after the warm-up, 4 inputs" in result.stderr


def test_convert_with_an_extra_conversion_fails(tmp_path):
    print("rsel 10 with a fifth conversion after the four inputs fails")
    result = post("convert", convert_folder(tmp_path, 2, [26] + [16] * 5, [700, 128, 385, 640, 897, 897]))
    assert result.returncode != 0 and result.stdout == ""
    assert "5 conversions after the warm-up, 4 inputs" in result.stderr


@pytest.mark.parametrize("line", ["", "ramp_select = 4", "ramp_select = 1.5"])
def test_convert_needs_its_select(tmp_path, line):
    print(f"run.log with '{line}' in place of the select fails")
    folder = convert_folder(tmp_path, 0, [26] * 5, [700, 128, 385, 640, 897])
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(text.replace("ramp_select = 0.00000e+00", line))
    result = post("convert", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "ramp_select" in result.stderr


def test_probe_codes_check_the_spacing(tmp_path):
    print("the static bench's probe reader refuses a probe deck in the wrong mode")
    folder = convert_folder(tmp_path, 2, [26] * 5, [700, 128, 385, 640, 897])
    values = adc_post.read_log(folder / "run.log")
    with pytest.raises(adc_post.PostError, match="done spacing"):
        adc_post.measured_codes(folder, values)


# Ripple deck: the quiet conversion and exactly four rippled ones

@pytest.mark.parametrize("count, passes", [(5, True), (4, False), (6, False), (2, False)])
def test_ripple_needs_quiet_and_four_rippled(tmp_path, count, passes):
    print(f"{count} conversions after the warm-up {'pass' if passes else 'fail'}")
    folder = tmp_path / "ripple"
    folder.mkdir()
    write_log(folder / "run.log", ["warmup = 1", f"input_1 = {centre(516):.9e}", f"lsb_v = {LSB:.9e}",
                                   "dvdd = 1.650000e+00", "ramp_select = 1"])
    write_record(folder / "codes.txt", [26] + [19] * count, [300] + [516] * count, vdd=1.65)
    result = post("ripple", folder)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "exactly 4 rippled ones" in result.stderr


def test_ripple_in_another_mode_fails(tmp_path):
    print("a ripple deck at rsel 10 whose conversions take 26 clocks fails")
    folder = tmp_path / "ripple"
    folder.mkdir()
    write_log(folder / "run.log", ["warmup = 1", f"input_1 = {centre(514):.9e}", f"lsb_v = {LSB:.9e}",
                                   "dvdd = 1.650000e+00", "ramp_select = 2"])
    write_record(folder / "codes.txt", [26] * 6, [300] + [514] * 5, vdd=1.65)
    result = post("ripple", folder)
    assert result.returncode != 0 and "done spacing does not follow rsel 10" in result.stderr


# Power window

def power_folder(tmp_path, select, clocks, window):
    folder = tmp_path / "power"
    folder.mkdir()
    write_log(folder / "run.log", ["Measurements for Transient Analysis", "",
                                   "analog_uw           =  3.86000e+00",
                                   f"window_from_us      =  {window[0]:.5e}",
                                   f"window_to_us        =  {window[1]:.5e}",
                                   f"ramp_select         =  {select:.5e}", "dvdd = 1.800000e+00"])
    write_record(folder / "done.txt", clocks, columns="done")
    return folder


@pytest.mark.parametrize("select", [0, 1, 2])
def test_power_window_of_three_conversions(tmp_path, select):
    clocks = adc_post.CLOCKS[select]
    print(f"rsel {select:02b}: window from 29 to {29 + 3 * clocks} us over three conversions of {clocks} clocks")
    result = post("power", power_folder(tmp_path, select, [26] + [clocks] * 3, (29, 29 + 3 * clocks)))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["window_conversions = 3", f"window_clocks = {3 * clocks}"]


@pytest.mark.parametrize("select, clocks, window, message", [
    (1, [26] * 4, (29, 86), "done spacing does not follow rsel 01"),
    (2, [26] * 4, (29, 77), "done spacing does not follow rsel 10"),
    (1, [26] + [19] * 3, (29, 67), "holds 2 conversions"),
    (1, [26] + [19] * 3, (29, 107), "not at a done edge"),
    (1, [26] + [19] * 3, (30, 86), "not at a done edge"),
    (1, [26] + [19] * 2, (29, 86), "not at a done edge"),
])
def test_power_window_refused(tmp_path, select, clocks, window, message):
    print(f"rsel {select:02b}, conversions of {clocks} clocks and a window of {window} us fail")
    result = post("power", power_folder(tmp_path, select, clocks, window))
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


# Select changes on the pins

def change_folder(tmp_path, clocks=RULE_CLOCKS, codes=CHANGE_CODES, reads=None):
    folder = tmp_path / "mode_change"
    folder.mkdir()
    reads = reads or [(0.0, 0.0), (1.8, 0.0), (0.0, 1.8)]
    lines = ["ramp_select         =  0.00000e+00", "dvdd = 1.800000e+00", f"lsb_v = {LSB:.9e}"]
    for number, (time, select) in enumerate(CHANGES, start=1):
        lines += [f"change_{number} = {time * 1e-6:.6e}", f"change_{number}_rsel = {select}"]
    for stage, (pin1, pin0) in enumerate(reads):
        lines += [f"pin1_read_{stage}     =  {pin1:.6e}", f"pin0_read_{stage}     =  {pin0:.6e}"]
    lines += [f"input_{index} = {centre(code):.9e}" for index, code in enumerate(CHANGE_INPUTS)]
    write_log(folder / "run.log", lines)
    write_record(folder / "codes.txt", clocks, codes)
    return folder


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_mode_change_by_the_rule(tmp_path):
    print("conversions of the rule's lengths and the quiet code read no error")
    result = post("mode_change", change_folder(tmp_path))
    assert result.returncode == 0
    figures = figures_of(result)
    assert figures["conversion_errors"] == "0"
    assert figures["quiet_code"] == "645"
    assert float(figures["abs_err_lsb_rsel1"]) == pytest.approx(1 / 3, abs=1e-6)
    assert float(figures["abs_err_lsb_rsel2"]) == pytest.approx(1 / 3, abs=1e-6)
    assert [figures[f"clocks_{index}"] for index in range(12)] == [str(count) for count in RULE_CLOCKS]
    assert [figures[f"code_{index}"] for index in range(12)] == [str(code) for code in CHANGE_CODES]


@pytest.mark.parametrize("case, clocks, errors", [
    ("late change applied at once", RULE_CLOCKS[:7] + [19] * 5, 1),
    ("SAR change applied one conversion late", [26, 26, 26] + RULE_CLOCKS[3:], 1),
    ("select ignored", [26] * 12, 10),
    ("select 01 read as 10", RULE_CLOCKS[:8] + [16] * 4, 4),
])
def test_mode_change_wrong_lengths(tmp_path, case, clocks, errors):
    print(f"{case}: {errors} errors")
    result = post("mode_change", change_folder(tmp_path, clocks=clocks))
    assert result.returncode == 0
    assert figures_of(result)["conversion_errors"] == str(errors)
    assert "mode change error: conversion" in result.stderr


@pytest.mark.parametrize("index, code, errors", [(1, 646, 0), (6, 644, 0), (2, 647, 1), (7, 642, 1), (8, 643, 1)])
def test_mode_change_codes_against_quiet(tmp_path, index, code, errors):
    print(f"conversion {index} at code {code} against the quiet 645: {errors} errors")
    codes = list(CHANGE_CODES)
    codes[index] = code
    result = post("mode_change", change_folder(tmp_path, codes=codes))
    assert result.returncode == 0
    assert figures_of(result)["conversion_errors"] == str(errors)


@pytest.mark.parametrize("index, code, errors", [(9, 113, 0), (9, 110, 1), (11, 914, 1), (3, 150, 1), (4, 378, 0)])
def test_mode_change_codes_against_first_of_input(tmp_path, index, code, errors):
    print(f"conversion {index} at code {code}, each input against its first conversion: {errors} errors")
    codes = list(CHANGE_CODES)
    codes[index] = code
    result = post("mode_change", change_folder(tmp_path, codes=codes))
    assert result.returncode == 0
    assert figures_of(result)["conversion_errors"] == str(errors)


def test_mode_change_extra_conversion_is_an_error(tmp_path):
    print("a thirteenth done pulse counts as an error")
    result = post("mode_change", change_folder(tmp_path, clocks=RULE_CLOCKS + [2], codes=CHANGE_CODES + [645]))
    assert result.returncode == 0
    assert figures_of(result)["conversion_errors"] == "1"


@pytest.mark.parametrize("case", ["short record", "pins not driven", "no changes", "gap in inputs", "zero LSB"])
def test_mode_change_refuses(tmp_path, case):
    print(f"{case}: no figures")
    if case == "short record":
        folder = change_folder(tmp_path, clocks=RULE_CLOCKS[:10], codes=CHANGE_CODES[:10])
    elif case == "pins not driven":
        folder = change_folder(tmp_path, reads=[(0.0, 0.0), (0.0, 0.0), (0.0, 0.0)])
    else:
        folder = change_folder(tmp_path)
        text = (folder / "run.log").read_text()
        if case == "no changes":
            text = "\n".join(line for line in text.splitlines() if not line.startswith("change_"))
        elif case == "zero LSB":
            text = text.replace(f"lsb_v = {LSB:.9e}", "lsb_v = 0")
        else:
            text = text.replace("input_5 =", "input_15 =")
        (folder / "run.log").write_text(text)
    result = post("mode_change", folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "adc_post mode_change" in result.stderr
