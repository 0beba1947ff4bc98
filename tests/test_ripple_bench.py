"""Known answers for the ripple bench"""

import math
import re

import pytest

import adc_post
import command_bench
import ripple_bench as ripple

LSB = 2.4 / 1024
OFFSETS_LSB = [-10.3, -6.8, -3.7, -0.2, 0.0, 0.4, 3.7, 6.8, 10.3]


def converter(offset, gain=1.0):
    """Code of an ideal converter whose comparator flips at offset, with the given gain"""
    def code(vin):
        return int(min(max(math.floor(gain * (vin - offset) / LSB + 512), 0), 1023))
    return code


@pytest.mark.parametrize("counts", [16, 8, 4])
@pytest.mark.parametrize("offset_lsb", OFFSETS_LSB)
def test_placed_input_lands_mid_code_mid_ramp(counts, offset_lsb):
    print(f"ramp of {counts} counts, converter with {offset_lsb} LSB of offset")
    offset = offset_lsb * LSB
    target, placed = ripple.place_input(offset, LSB, counts)
    code = converter(offset)(placed)
    assert code == target == 512 + counts // 2
    assert code % counts == counts // 2
    assert (placed - offset) / LSB + 512 == pytest.approx(target + 0.5)


@pytest.mark.parametrize("counts", [16, 8, 4])
@pytest.mark.parametrize("offset_lsb", [-3.7, 3.7])
def test_a_wrong_sign_of_the_offset_misses_mid_ramp(counts, offset_lsb):
    print(f"ramp of {counts} counts: an input placed for {-offset_lsb} LSB misses a converter of {offset_lsb} LSB")
    _, placed = ripple.place_input(-offset_lsb * LSB, LSB, counts)
    assert converter(offset_lsb * LSB)(placed) % counts != counts // 2


@pytest.mark.parametrize("offset_lsb", [-6.8, 0.4, 10.3])
def test_input_follows_the_offset(offset_lsb):
    print(f"{offset_lsb} LSB of offset moves the input up by as much")
    _, nominal = ripple.place_input(0.0, LSB)
    _, placed = ripple.place_input(offset_lsb * LSB, LSB)
    assert nominal == pytest.approx(8.5 * LSB)
    assert placed - nominal == pytest.approx(offset_lsb * LSB)


@pytest.mark.parametrize("gain", [0.946, 1.054])
@pytest.mark.parametrize("counts", [16, 8, 4])
def test_gain_error_keeps_the_code(gain, counts):
    print(f"ramp of {counts} counts, gain {gain}: the code stays at mid-ramp")
    offset = -9.6 * LSB
    target, placed = ripple.place_input(offset, LSB, counts)
    assert converter(offset, gain)(placed) == target


def test_nominal_lsb():
    print("the placement takes the nominal LSB of a 1.2 V reference")
    assert ripple.LSB == pytest.approx(LSB)


@pytest.mark.parametrize("lsb", [0.0, -LSB, math.nan])
def test_bad_lsb_fails(lsb):
    print(f"LSB {lsb} is refused")
    with pytest.raises(ripple.PlacementError):
        ripple.place_input(0.0, lsb)


@pytest.mark.parametrize("offset", [math.nan, math.inf])
def test_offset_that_is_not_finite_fails(offset):
    print(f"offset {offset} is refused")
    with pytest.raises(ripple.PlacementError):
        ripple.place_input(offset, LSB)


@pytest.mark.parametrize("counts", [0, 2, 12, 32, 8.5])
def test_unknown_ramp_fails(counts):
    print(f"a ramp of {counts} counts is refused")
    with pytest.raises(ripple.PlacementError):
        ripple.place_input(0.0, LSB, counts)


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
    monkeypatch.setattr(command_bench, "TOP", top)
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
    deck = command_bench.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"vd_placed": 0.0193})
    assert deck.startswith("Title\n")
    assert "$ROOT" not in deck
    assert ".param vd_placed=0.0193" in deck
    assert "../spice/adc_top.spice" not in deck
    assert deck.index(".param vd_placed") < deck.index(".param vd1={vd_placed}")
    assert f".include {command_bench.TOP.parent / 'cdac_route.spice'}" in deck
    assert ".include cdac_route.spice" not in deck
    assert f".include {command_bench.TOP.parent / '../build/rtl/adc_ctrl_cosim.spice'}" in deck


@pytest.mark.parametrize("environment, select", [(None, 0), ("1", 1), ("2", 2), ("2.0", 2)])
def test_compose_passes_the_ramp_select(tmp_path, monkeypatch, environment, select):
    print(f"SIGNOFF_RSEL {environment} gives .param rsel={select} once")
    if environment is None:
        monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RSEL", environment)
    fake_top(tmp_path, monkeypatch)
    header, netlist = corner_files(tmp_path)
    deck = command_bench.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"vd_placed": 0.0})
    lines = [line.replace(" ", "") for line in deck.splitlines()]
    assert [line for line in lines if line.startswith(".paramrsel=")] == [f".paramrsel={select}"]
    assert ".paramclocks={rsel==1?19:rsel==2?16:26}" in lines


def test_compose_takes_a_given_select(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSEL", "1")
    fake_top(tmp_path, monkeypatch)
    header, netlist = corner_files(tmp_path)
    deck = command_bench.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"rsel": 2, "vd_placed": 0.0})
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
        (command_bench.TOP.parent.parent / "build" / "rtl" / "adc_ctrl_cosim.spice").unlink()
    header, netlist = corner_files(tmp_path)
    with pytest.raises(command_bench.BenchError, match="make rtl"):
        command_bench.compose("Title", ripple.RIPPLE_DECK, header, netlist, {"vd_placed": 0.0})


def test_ramp_counts_follow_the_harness():
    print("the bench's ramp lengths are those of the harness")
    harness = command_bench.HARNESS.read_text().replace(" ", "")
    assert ".paramramp_counts={rsel==1?8:rsel==2?4:16}" in harness
    assert ripple.RAMP_COUNTS == {0: 16, 1: 8, 2: 4, 3: 16}


def opening_log(select, lead, shift_us=0.0, avdd_mv=(14.7, -23.8, 23.8, -14.7)):
    """Lines of a ripple run log with the sampler opening where the control's timing puts it"""
    clocks = ripple.CLOCKS[select]
    lines = [f"warmup = {lead}"]
    for number, value in enumerate(avdd_mv, start=1):
        instant = 29 + clocks * (lead + number - 1) + 4 + shift_us
        lines += [f"sample_us_{number} = {instant:.6e}", f"avdd_sample_mv_{number} = {value:.6e}"]
    return adc_post.parse_values("\n".join(lines))


@pytest.mark.parametrize("select, lead", [(0, 0), (1, 1), (2, 1)])
def test_sampler_openings_give_avdd(select, lead):
    print(f"ramp select {select}: four openings at the control's timing give four avdd figures")
    values = opening_log(select, lead, shift_us=0.003)
    assert ripple.sampler_openings(values, select) == [
        ("avdd_sample_mv_1", pytest.approx(14.7)), ("avdd_sample_mv_2", pytest.approx(-23.8)),
        ("avdd_sample_mv_3", pytest.approx(23.8)), ("avdd_sample_mv_4", pytest.approx(-14.7))]


@pytest.mark.parametrize("select, lead, deck_select", [(1, 1, 2), (2, 1, 0), (0, 0, 1)])
def test_openings_of_another_mode_fail(select, lead, deck_select):
    print(f"openings at ramp select {deck_select}'s timing are refused at ramp select {select}")
    with pytest.raises(ripple.TimingError):
        ripple.sampler_openings(opening_log(deck_select, lead), select)


@pytest.mark.parametrize("shift_us", [-1.0, 1.0, 0.5])
def test_opening_off_the_sample_phase_fails(shift_us):
    print(f"an opening {shift_us} us off the end of the sample phase is refused")
    with pytest.raises(ripple.TimingError):
        ripple.sampler_openings(opening_log(1, 1, shift_us), 1)


def test_wrong_lead_fails():
    print("openings counted from the wrong conversion are refused")
    values = opening_log(1, 0)
    values["warmup"] = [1.0]
    with pytest.raises(ripple.TimingError):
        ripple.sampler_openings(values, 1)


@pytest.mark.parametrize("missing", ["sample_us_3", "avdd_sample_mv_4", "warmup"])
def test_missing_opening_fails(missing):
    print(f"a log without {missing} is refused")
    values = opening_log(2, 1)
    del values[missing]
    with pytest.raises(adc_post.PostError):
        ripple.sampler_openings(values, 2)


def test_clocks_follow_the_harness():
    print("the bench's conversion lengths are those of the harness")
    harness = command_bench.HARNESS.read_text().replace(" ", "")
    assert ".paramclocks={rsel==1?19:rsel==2?16:26}" in harness
    assert ripple.CLOCKS == {0: 26, 1: 19, 2: 16, 3: 26}


def test_avdd_flip_only_at_an_odd_clock_count():
    print("the ripple deck flips the avdd tone only where a conversion has an odd number of clocks")
    lines = [line.replace(" ", "") for line in ripple.RIPPLE_DECK.read_text().splitlines()]
    assert ".paramflip={clocks==2*floor(clocks/2)?0:1}" in lines
    assert not any(line.lower().startswith(".if") for line in lines)
    flips = [line for line in lines if line.startswith("vflip")]
    assert len(flips) == 3
    assert all("*flip}100k" in line for line in flips)


TONE_HZ = 100e3
TONE_SOURCE = re.compile(r"^v(?:avdd|flip\d)\s.*sin\((\S+)\s+(\S+)\s+100k\s+\{ripple_start(?:\+(\d+)u)?\}\)$")


def tone_sources(clocks):
    """Amplitude in volts and start in seconds after ripple_start of each avdd source at a clock count"""
    flip = clocks % 2
    sources = []
    for line in ripple.RIPPLE_DECK.read_text().splitlines():
        if not line.startswith(("vavdd", "vflip")):
            continue
        match = TONE_SOURCE.match(line)
        assert match, f"unread avdd source: {line}"
        amplitude = match.group(2).strip("{}")
        scale = flip if amplitude.endswith("*flip") else 1
        volts = float(amplitude.removesuffix("*flip").replace("m", "e-3")) * scale
        sources.append((volts, int(match.group(3) or 0) * 1e-6))
    return sources


def tone_phase(sources, instant):
    """Amplitude and phase in degrees of the avdd tone at an instant after ripple_start"""
    omega = 2 * math.pi * TONE_HZ
    sine = sum(amplitude * math.sin(omega * (instant - start)) for amplitude, start in sources if instant >= start)
    cosine = sum(amplitude * math.cos(omega * (instant - start)) for amplitude, start in sources if instant >= start)
    return math.hypot(sine, cosine), math.degrees(math.atan2(sine, cosine)) % 360


@pytest.mark.parametrize("select", [0, 1, 2])
def test_sample_instants_spread_over_the_avdd_tone(select):
    print(f"ramp select {select}: the four rippled conversions sample at phases 72 degrees apart")
    clocks = ripple.CLOCKS[select]
    lead = 0 if select == 0 else 1
    sources = tone_sources(clocks)

    # place the sample instants from the control's timing
    start_us = ripple.FIRST_LOAD_US + lead * clocks
    phases = []
    for number in range(1, ripple.RIPPLED + 1):
        instant_us = ripple.FIRST_LOAD_US + clocks * (lead + number - 1) + ripple.SAMPLE_US
        amplitude, phase = tone_phase(sources, (instant_us - start_us) * 1e-6)
        assert amplitude == pytest.approx(25e-3)
        phases.append(phase)

    # check the spacing on the circle
    ordered = sorted(phases)
    gaps = [later - earlier for earlier, later in zip(ordered, ordered[1:])] + [ordered[0] + 360 - ordered[-1]]
    assert min(gaps) == pytest.approx(72, abs=0.01)


def test_avdd_flips_fall_on_zero_crossings():
    print("each flip of the avdd tone starts on a zero crossing, so avdd takes no step")
    period = 1 / TONE_HZ
    for amplitude, start in tone_sources(19)[1:]:
        assert (start / (period / 2)) == pytest.approx(round(start / (period / 2)))
        assert abs(amplitude) == pytest.approx(50e-3)
