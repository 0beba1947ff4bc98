"""Known answers for the ripple input placement"""

import math

import pytest

import ripple_bench as ripple

LSB = 2.4 / 1024


def converter(offset_lsb, gain=1.0):
    """Code of an ideal converter with the given offset and gain"""
    def code(vin):
        return int(min(max(math.floor(gain * vin / LSB + 512 + offset_lsb), 0), 1023))
    return code


@pytest.mark.parametrize("offset_lsb", [-10.3, -6.8, -0.2, 0.0, 0.4, 4.6, 7.9])
def test_placed_input_lands_mid_code_mid_ramp(offset_lsb):
    print(f"converter with {offset_lsb} LSB of offset")
    code = converter(offset_lsb)
    nominal = (520 - 512 + 0.5) * LSB
    target, placed = ripple.place_input(nominal, LSB, code(nominal), code(nominal + 0.5 * LSB))
    assert target % 16 == 8
    assert code(placed) == target
    # within a quarter LSB of the code centre
    position = placed / LSB + 512 + offset_lsb
    assert abs(position - (target + 0.5)) <= 0.25 + 1e-9


def test_nearest_mid_ramp_code_is_taken():
    print("code 510 is nearer 504 than 520, code 514 nearer 520")
    nominal = 0.0
    assert ripple.place_input(nominal, LSB, 510, 510)[0] == 504
    assert ripple.place_input(nominal, LSB, 514, 514)[0] == 520


def test_shift_has_the_right_sign():
    print("a code 5 above the target moves the input down by 5 LSB")
    target, placed = ripple.place_input(0.0, LSB, 525, 525)
    assert target == 520
    assert placed == pytest.approx((0.25 - 5) * LSB)
    target, placed = ripple.place_input(0.0, LSB, 514, 515)
    assert target == 520
    assert placed == pytest.approx((0.75 + 5) * LSB)


def test_gain_error_keeps_the_code():
    code = converter(-9.6, gain=1.036)
    nominal = (520 - 512 + 0.5) * LSB
    target, placed = ripple.place_input(nominal, LSB, code(nominal), code(nominal + 0.5 * LSB))
    assert code(placed) == target


@pytest.mark.parametrize("low, high", [(520, 519), (520, 522), (1030, 1030), (520.5, 520.5)])
def test_bad_codes_fail(low, high):
    with pytest.raises(ripple.PlacementError):
        ripple.place_input(0.0, LSB, low, high)


def test_bad_lsb_fails():
    with pytest.raises(ripple.PlacementError):
        ripple.place_input(0.0, 0.0, 520, 520)


def test_ends_of_the_range_stay_inside():
    assert ripple.place_input(0.0, LSB, 2, 2)[0] == 8
    assert ripple.place_input(0.0, LSB, 1021, 1021)[0] == 1016


@pytest.mark.parametrize("counts", [16, 8, 4])
@pytest.mark.parametrize("offset_lsb", [-6.8, -0.2, 0.4, 4.6])
def test_placed_input_lands_mid_ramp_in_every_mode(counts, offset_lsb):
    print(f"ramp of {counts} counts, converter with {offset_lsb} LSB of offset")
    code = converter(offset_lsb)
    nominal = (counts // 2 + 0.5) * LSB
    target, placed = ripple.place_input(nominal, LSB, code(nominal), code(nominal + 0.5 * LSB), counts)
    assert target % counts == counts // 2
    assert code(placed) == target
    position = placed / LSB + 512 + offset_lsb
    assert abs(position - (target + 0.5)) <= 0.25 + 1e-9


def test_short_ramps_take_their_own_middle():
    print("code 521 moves to 524 with 8 counts and to 522 with 4")
    assert ripple.place_input(0.0, LSB, 521, 521, 8)[0] == 524
    assert ripple.place_input(0.0, LSB, 521, 521, 4)[0] == 522
    assert ripple.place_input(0.0, LSB, 519, 519, 8)[0] == 516
    assert ripple.place_input(0.0, LSB, 519, 519, 4)[0] == 518
    assert ripple.place_input(0.0, LSB, 1023, 1023, 4)[0] == 1022
    assert ripple.place_input(0.0, LSB, 0, 0, 8)[0] == 4


@pytest.mark.parametrize("counts", [0, 2, 12, 32])
def test_unknown_ramp_fails(counts):
    with pytest.raises(ripple.PlacementError):
        ripple.place_input(0.0, LSB, 520, 520, counts)


def fake_top(tmp_path, monkeypatch, program=True):
    """A top level whose include chain reaches a staged control, as make rtl writes it"""
    spice = tmp_path / "checkout" / "spice"
    rtl = tmp_path / "checkout" / "build" / "rtl"
    stage = tmp_path / "stage"
    for folder in (spice, rtl, stage):
        folder.mkdir(parents=True)
    (spice / "cdac_route.spice").write_text("* route\n")
    if program:
        (stage / "adc_ctrl.vvp").write_text("#! vvp\n")
    (stage / "adc_ctrl_cosim.spice").write_text(
        f'.model adc_ctrl d_cosim simulation="ivlng" sim_args=["{stage}/adc_ctrl.vvp"]\n')
    (rtl / "adc_ctrl_cosim.spice").write_text(f".include {stage}/adc_ctrl_cosim.spice\n")
    top = spice / "adc_top.spice"
    top.write_text("* top\n.include cdac_route.spice\n.include ../build/rtl/adc_ctrl_cosim.spice\n"
                   ".subckt adc_top a\n.ends\n")
    monkeypatch.setattr(ripple, "TOP", top)
    return stage


def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist


def test_decks_compose(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    fake_top(tmp_path, monkeypatch)
    header, netlist = corner_files(tmp_path)
    deck = ripple.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"vd_placed": 0.0193})
    assert deck.startswith("Title\n")
    assert "$ROOT" not in deck
    assert ".param vd_placed=0.0193" in deck
    assert "../spice/adc_top.spice" not in deck
    assert deck.index(".param vd_placed") < deck.index(".param vd1={vd_placed}")
    assert f".include {ripple.TOP.parent / 'cdac_route.spice'}" in deck
    assert ".include cdac_route.spice" not in deck
    assert f".include {ripple.TOP.parent / '../build/rtl/adc_ctrl_cosim.spice'}" in deck


@pytest.mark.parametrize("environment, select", [(None, 0), ("1", 1), ("2", 2), ("2.0", 2)])
def test_compose_passes_the_ramp_select(tmp_path, monkeypatch, environment, select):
    print(f"SIGNOFF_RSEL {environment} gives .param rsel={select} once")
    if environment is None:
        monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RSEL", environment)
    fake_top(tmp_path, monkeypatch)
    header, netlist = corner_files(tmp_path)
    deck = ripple.compose("Title", ripple.FIND_DECK, header, netlist, {})
    lines = [line.replace(" ", "") for line in deck.splitlines()]
    assert [line for line in lines if line.startswith(".paramrsel=")] == [f".paramrsel={select}"]
    assert ".paramclocks={rsel==1?19:rsel==2?16:26}" in lines


def test_compose_takes_a_given_select(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSEL", "1")
    fake_top(tmp_path, monkeypatch)
    header, netlist = corner_files(tmp_path)
    deck = ripple.compose("Title", ripple.FIND_DECK, header, netlist, {"rsel": 2})
    lines = [line.replace(" ", "") for line in deck.splitlines()]
    assert [line for line in lines if line.startswith(".paramrsel=")] == [".paramrsel=2"]


@pytest.mark.parametrize("missing", ["program", "stage", "include"])
def test_compose_refuses_a_missing_control(tmp_path, monkeypatch, missing):
    print(f"a missing staged {missing} stops the bench before ngspice runs")
    monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    stage = fake_top(tmp_path, monkeypatch, program=missing != "program")
    if missing == "stage":
        (stage / "adc_ctrl_cosim.spice").unlink()
    elif missing == "include":
        (ripple.TOP.parent.parent / "build" / "rtl" / "adc_ctrl_cosim.spice").unlink()
    header, netlist = corner_files(tmp_path)
    with pytest.raises(ripple.command_bench.BenchError, match="make rtl"):
        ripple.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"vd_placed": 0.0})


def test_ramp_counts_follow_the_harness():
    print("the bench's ramp lengths are those of the harness")
    harness = ripple.HARNESS.read_text().replace(" ", "")
    assert ".paramramp_counts={rsel==1?8:rsel==2?4:16}" in harness
    assert ripple.RAMP_COUNTS == {0: 16, 1: 8, 2: 4, 3: 16}
