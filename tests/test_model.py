"""Known answers for the real-number model"""

import subprocess

import pytest

from conftest import ROOT

SOURCES = [ROOT / "model" / "model_bench.sv", ROOT / "model" / "adc_model.sv", ROOT / "rtl" / "adc_ctrl.sv"]
IDEAL = ROOT / "model" / "ideal.params"
LSB = 2.4 / 1024


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_bench.vvp"
    print("compiling the model and its bench")
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(source) for source in SOURCES], check=True)
    return path


def convert(program, folder, inputs, params=IDEAL, extra=()):
    """Codes of the model at each differential input, or the failed run's output"""
    listing = folder / "inputs.txt"
    listing.write_text("".join(f"{value:.9e}\n" for value in inputs))
    out = folder / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}", "+mode=inputs",
                             f"+inputs={listing}", f"+out={out}", *extra], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "model_bench: done" not in output:
        return None, output
    return [int(line) for line in out.read_text().split()], output


@pytest.mark.parametrize("select, clocks", [(0, 26), (1, 19), (2, 16), (3, 26)])
def test_ideal_model_codes_at_transitions(program, tmp_path, select, clocks):
    # just below and just above the transition into each code, in every mode
    targets = [1, 3, 4, 7, 8, 15, 16, 17, 255, 256, 511, 512, 513, 767, 1008, 1023]
    inputs = []
    for code in targets:
        inputs += [(code - 512) * LSB - 0.01 * LSB, (code - 512) * LSB + 0.01 * LSB]
    codes, output = convert(program, tmp_path, inputs, extra=[f"+rsel={select}"])
    assert codes is not None, output
    print(f"ramp select {select}: {output.splitlines()[1]}")
    assert f"model_bench: conversion of {clocks} clocks" in output
    for index, code in enumerate(targets):
        assert codes[2 * index:2 * index + 2] == [code - 1, code]


def test_ramp_select_out_of_range_fails(program, tmp_path):
    codes, output = convert(program, tmp_path, [0.0], extra=["+rsel=4"])
    assert codes is None
    assert "not 0 to 3" in output


def test_ideal_model_clips_at_both_ends(program, tmp_path):
    codes, output = convert(program, tmp_path, [-1.3, 1.3])
    assert codes == [0, 1023], output


def test_offset_moves_codes(program, tmp_path):
    # an offset of +5 LSB on the comparator moves every transition up by 5 LSB
    params = tmp_path / "offset.params"
    params.write_text(IDEAL.read_text().replace("comparator_offset_mv = 0", f"comparator_offset_mv = {5 * LSB * 1e3}"))
    codes, output = convert(program, tmp_path, [0.5 * LSB, 5.5 * LSB], params)
    assert codes == [507, 512], output


def test_mismatch_draws_differ_by_seed(program, tmp_path):
    params = tmp_path / "mismatch.params"
    params.write_text(IDEAL.read_text().replace("unit_sigma = 0", "unit_sigma = 0.02"))
    inputs = [(code - 511.5) * LSB for code in range(400, 624, 7)]
    first, output = convert(program, tmp_path, inputs, params, ["+model_seed=1"])
    assert first is not None, output
    again, _ = convert(program, tmp_path, inputs, params, ["+model_seed=1"])
    other, _ = convert(program, tmp_path, inputs, params, ["+model_seed=2"])
    assert first == again
    assert first != other


@pytest.mark.parametrize("kind", ["missing file", "garbled line", "unknown name", "missing name",
                                  "repeated name", "no seed"])
def test_bad_parameters_fail(program, tmp_path, kind):
    text = IDEAL.read_text()
    params = tmp_path / "bad.params"
    extra = []
    if kind == "garbled line":
        text = text.replace("weight_b3 = 8", "weight_b3 = eight")
    elif kind == "unknown name":
        text += "bridge_width = 3\n"
    elif kind == "missing name":
        text = text.replace("coupling_ff = 0.398\n", "")
    elif kind == "repeated name":
        text += "vref = 1.2\n"
    elif kind == "no seed":
        text = text.replace("unit_sigma = 0", "unit_sigma = 0.0017")
    if kind != "missing file":
        params.write_text(text)
    codes, output = convert(program, tmp_path, [0.0], params, extra)
    print(output.strip().splitlines()[-1] if output.strip() else "no output")
    assert codes is None
