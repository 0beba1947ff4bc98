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


def test_decks_compose(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = ripple.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"vd_placed": 0.0193})
    assert deck.startswith("Title\n")
    assert "$ROOT" not in deck
    assert ".param vd_placed=0.0193" in deck
    assert "../spice/adc_top.spice" not in deck
    assert deck.index(".param vd_placed") < deck.index(".param vd1={vd_placed}")
    assert f".include {ripple.TOP.parent / 'cdac_route.spice'}" in deck
    assert ".include cdac_route.spice" not in deck
