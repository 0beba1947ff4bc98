"""Known answers for the model bench's weights, sampled error and parameters"""

import numpy as np
import pytest

import model_bench as bench
from conftest import ROOT

LSB = bench.LSB
# weights with a short bit 9 and a long bit 4, as a bend or a bridge would give
WEIGHTS = [0.97, 1.94, 3.87, 7.74, 15.61, 30.8, 61.6, 123.2, 246.4, 491.9]


def deck_values(weights, error=lambda v: 0.0, droop=lambda v: 0.0):
    """What the array deck prints for a held error and droop against Vdiff"""
    values = {}
    for index, (vdiff, codes) in enumerate(bench.SEGMENTS, start=1):
        held = vdiff + error(vdiff)
        for code in codes if codes else [bench.code_of(vdiff)]:
            values[f"residue_{index}_{code}"] = [held - bench.dac_volts(code, weights)]
        if not codes:
            code = bench.code_of(vdiff)
            values[f"late_{index}"] = [held - bench.dac_volts(code, weights) + droop(vdiff)]
    return values


def test_carries_give_the_weights():
    found = bench.carry_weights(deck_values(WEIGHTS, error=lambda v: 2e-3 * v ** 3))
    assert found == pytest.approx(WEIGHTS, abs=1e-9)


def test_carries_see_a_short_msb():
    short = list(WEIGHTS)
    short[9] -= 1.0
    found = bench.carry_weights(deck_values(short))
    assert found[9] == pytest.approx(WEIGHTS[9] - 1.0, abs=1e-9)
    assert found[8] == pytest.approx(WEIGHTS[8], abs=1e-9)


def test_missing_carry_fails():
    values = deck_values(WEIGHTS)
    del values["residue_1_544"]
    with pytest.raises(bench.ModelBenchError):
        bench.carry_weights(values)


def test_sampled_error_fit_recovers_a_cubic_and_the_droop():
    def error(v):
        return 1e-4 + 5e-4 * v + 2e-3 * v ** 3

    def droop(v):
        return 3e-5 * v

    coefficients, inputs, totals = bench.sampled_error_fit(deck_values(WEIGHTS, error, droop), WEIGHTS)
    assert list(inputs) == sorted(inputs)
    assert coefficients[0] == pytest.approx(1e-4, abs=1e-9)
    assert coefficients[1] == pytest.approx(5e-4 + 3e-5, abs=1e-9)
    assert coefficients[2] == pytest.approx(0.0, abs=1e-9)
    assert coefficients[3] == pytest.approx(2e-3, abs=1e-9)


def test_sampled_error_sign():
    # a held value above the input reads as a positive error at every input
    coefficients, _, totals = bench.sampled_error_fit(deck_values(WEIGHTS, error=lambda v: 1e-3), WEIGHTS)
    assert np.all(totals > 0.9e-3)
    assert coefficients[0] == pytest.approx(1e-3, abs=1e-9)


# the drawn unit and bridge, as Magic writes them
UNIT_MIM = "sky130_fd_pr__cap_mim_m3_1 l=2.615 w=2.615"
BRIDGE_MIM = "sky130_fd_pr__cap_mim_m3_1 l=2.615 w=2.685"
DRAWN = {"unit_ff": bench.size_cdac.mim_ff(2.615, 2.615), "unit_sigma": 0.0017,
         "bridge_ff": bench.size_cdac.mim_ff(2.685, 2.615), "bridge_sigma": 0.0017, "coupling_ff": 0.398}


def cdac_text(*devices):
    return "\n".join(["* cells", ".subckt cdac top_p top_n lsb_p lsb_n avss", *devices, ".ends", ""])


def test_array_parameters_of_the_nominal_span():
    ideal = [2.0 ** bit for bit in range(10)]
    array = bench.array_parameters(ideal, sum(ideal[:4]), DRAWN)
    assert array["span_units"] == pytest.approx(15 / 16)
    assert array["lsb_node_ff"] > 0


def test_array_parameters_refuse_a_long_span():
    ideal = [2.0 ** bit for bit in range(10)]
    with pytest.raises(bench.ModelBenchError):
        bench.array_parameters(ideal, 16.0 * 1.2, DRAWN)


def test_bridge_read_from_the_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cdac_text(f"X0 top_p bot_p9 {UNIT_MIM}", f"X139 lsb_p top_p {BRIDGE_MIM}",
                              "Cw197 lsb_p top_p 3.98e-16", "Cw25 avss top_p 2.0e-14", "Cw21 avss lsb_p 3.0e-15"))
    bridge_ff, sigma, coupling_ff = bench.bridge_in(bench.cdac_lines(path))
    assert bridge_ff == pytest.approx(bench.size_cdac.mim_ff(2.685, 2.615))
    assert sigma == pytest.approx(bench.size_cdac.mim_sigma_pct(2.685, 2.615) / 100)
    assert coupling_ff == pytest.approx(0.398)


def test_bridge_of_two_cells_is_their_sum(tmp_path):
    # a second MIM across the bridge, in either order of its nodes, doubles it
    path = tmp_path / "cells.spice"
    path.write_text(cdac_text(f"X139 lsb_p top_p {BRIDGE_MIM}", f"X207 top_p lsb_p {UNIT_MIM}",
                              "C1 top_p lsb_p 0.2f", "C2 lsb_p top_p 0.3f"))
    bridge_ff, sigma, coupling_ff = bench.bridge_in(bench.cdac_lines(path))
    single = bench.size_cdac.mim_ff(2.685, 2.615)
    assert bridge_ff == pytest.approx(single + bench.size_cdac.mim_ff(2.615, 2.615))
    assert sigma < bench.size_cdac.mim_sigma_pct(2.685, 2.615) / 100
    assert coupling_ff == pytest.approx(0.5)


def test_bridge_in_the_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cdac_text("XCBP lsb_p top_p sky130_fd_pr__cap_mim_m3_1 W=2.685 L=2.615"))
    bridge_ff, _, coupling_ff = bench.bridge_in(bench.cdac_lines(path))
    assert bridge_ff == pytest.approx(bench.size_cdac.mim_ff(2.685, 2.615))
    assert coupling_ff == 0.0


def test_missing_bridge_or_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cdac_text(f"X0 top_p bot_p9 {UNIT_MIM}", "Cw197 lsb_p top_p 3.98e-16"))
    with pytest.raises(bench.ModelBenchError):
        bench.bridge_in(bench.cdac_lines(path))
    path.write_text(".subckt sampler vinp vinn top_p top_n lsb_p lsb_n\n.ends\n")
    with pytest.raises(bench.ModelBenchError):
        bench.cdac_lines(path)
    path.write_text(cdac_text(f"X139 lsb_p top_p {BRIDGE_MIM}").replace(".ends\n", ""))
    with pytest.raises(bench.ModelBenchError):
        bench.cdac_lines(path)


def test_params_text_matches_the_ideal_file():
    names = [line.split("=")[0].strip() for line in (ROOT / "model" / "ideal.params").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    text = bench.params_text({name: 1.0 for name in names})
    assert [line.split("=")[0].strip() for line in text.splitlines()] == names


def test_code_of_clips():
    assert bench.code_of(0.0) == 512
    assert bench.code_of(-LSB / 10) == 511
    assert bench.code_of(-2.0) == 0
    assert bench.code_of(2.0) == 1023


# Ramp select

def test_every_ramp_select_has_its_clocks():
    assert sorted(bench.CONVERSION_CLOCKS) == sorted(bench.command_bench.RAMP_SELECTS)
    assert bench.CONVERSION_CLOCKS == {0: 26, 1: 19, 2: 16, 3: 26}


@pytest.mark.parametrize("select, rate, tone", [(0, 38461.5, 1004.7), (1, 52631.6, 1015.1), (2, 62500.0, 1022.3),
                                                (3, 38461.5, 1004.7)])
def test_sine_is_coherent_near_1_khz(select, rate, tone):
    clocks = bench.CONVERSION_CLOCKS[select]
    cycles = bench.SINE_CYCLES[clocks]
    assert bench.CLOCK_HZ / clocks == pytest.approx(rate, abs=0.1)
    assert cycles * bench.CLOCK_HZ / clocks / bench.SINE_COUNT == pytest.approx(tone, abs=0.1)
    assert all(cycles % divisor for divisor in range(2, cycles))


def test_long_hold_reaches_the_last_decision():
    assert bench.hold_time(26) == bench.LONG_HOLD == 22.0
    assert bench.hold_time(19) == 15.0
    assert bench.hold_time(16) == 12.0


def test_model_clocks_are_checked():
    bench.check_clocks("model_bench: ramp select 1\nmodel_bench: conversion of 19 clocks\nmodel_bench: done\n", 19)
    for output in ("model_bench: conversion of 26 clocks\n", "model_bench: done\n",
                   "model_bench: conversion of 19 clocks\nmodel_bench: conversion of 19 clocks\n"):
        with pytest.raises(bench.ModelBenchError):
            bench.check_clocks(output, 19)
