"""Whole converter from a checkout path with capital letters"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import adc_measure

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ("sampler", "cdac", "cdac_drv", "preamp", "latch")
STAGE = re.compile(r"/tmp/ocarina-slope-[0-9a-f]+")

# Time limits of the subprocesses, far above their normal run
# A control that Icarus cannot find can hang ngspice with no CPU used.
BUILD_SECONDS = 300
DECK_SECONDS = 400
MISSING_SECONDS = 120

# The warm-up conversion carries the gain error of the array (about 16 codes at
# the ends of the range), so the window only shows that the control converts.
INPUT_CODE = 640
CODE_WINDOW = 16

DECK = """Whole ADC, one conversion after reset
.lib {models} tt
{blocks}
.include {kit_cells}
.include {checkout}/spice/adc_top.spice
.include {checkout}/benches/harness.spice
.temp 27
.option reltol=1e-4
.param vdd=1.8
.param dvdd=1.8
.param vlogic={{dvdd}}
.param lsb={{2*1.2/1024}}

* Input at the centre of code {code}
vinp vinp_src 0 {{0.6+({code}-512+0.5)*lsb/2}}
vinn vinn_src 0 {{0.6-({code}-512+0.5)*lsb/2}}
vavdd avdd_src 0 {{vdd}}
vdvdd dvdd_src 0 {{dvdd}}

* End after the warm-up conversion's done pulse
.tran 5n 30.5u 0 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, folder, seconds):
    print("running", " ".join(str(part) for part in command), "in", folder, flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} did not finish within {seconds} s in {folder}")
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    return result


def tracked_copy(destination):
    """The project's tracked files, as they stand in this checkout"""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    names = [name for name in listing.decode().split("\0") if name]
    for name in names:
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    print(f"copied {len(names)} tracked files to {destination}", flush=True)


def deck_text(checkout):
    blocks = "\n".join(f".include {checkout}/spice/{block}.spice" for block in BLOCKS)
    return DECK.format(models=MODELS, blocks=blocks, kit_cells=KIT_CELLS, checkout=checkout, code=INPUT_CODE)


@pytest.fixture
def checkout(tmp_path):
    folder = tmp_path / "Mixed-Case" / "Ocarina"
    folder.mkdir(parents=True)
    tracked_copy(folder)
    yield folder

    # remove the staged control of this checkout
    include = folder / "build" / "rtl" / "adc_ctrl_cosim.spice"
    if include.is_file():
        for stage in set(STAGE.findall(include.read_text())):
            shutil.rmtree(stage, ignore_errors=True)


def test_converter_runs_from_a_mixed_case_path(checkout):
    for name in ("make", "iverilog", "ngspice"):
        tool(name)
    assert MODELS.is_file(), f"{MODELS}: no kit models"
    assert KIT_CELLS.is_file(), f"{KIT_CELLS}: no kit cell netlist"
    assert checkout.as_posix() != checkout.as_posix().lower()

    # build the control and the array in the copy
    result = run(["make", "rtl", "layout"], checkout, BUILD_SECONDS)
    assert result.returncode == 0, "make rtl layout failed"
    include = (checkout / "build" / "rtl" / "adc_ctrl_cosim.spice").read_text()
    stages = set(STAGE.findall(include))
    assert len(stages) == 1, f"the control's include names no single staging folder: {include!r}"
    stage = Path(stages.pop())
    assert (stage / "adc_ctrl.vvp").is_file()

    # convert once after reset
    folder = checkout / "build" / "checkout_test"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck_text(checkout))
    result = run(["ngspice", "-b", "deck.sp"], folder, DECK_SECONDS)
    output = result.stdout + result.stderr
    assert result.returncode == 0, "ngspice failed"
    assert "unable to open" not in output.lower()
    columns = adc_measure.read_wrdata(folder / "codes.txt")
    codes = adc_measure.decode_codes(columns, 1.8)
    print(f"done rose once, code {codes[0]} at input code {INPUT_CODE}", flush=True)
    assert len(codes) == 1
    assert abs(codes[0] - INPUT_CODE) <= CODE_WINDOW

    # run again with the staging folder gone
    # ngspice must stop on the missing include at once, never wait for Icarus.
    shutil.rmtree(stage)
    (folder / "codes.txt").unlink()
    result = run(["ngspice", "-b", "deck.sp"], folder, MISSING_SECONDS)
    output = result.stdout + result.stderr
    assert result.returncode != 0, "ngspice ran on without the staged control"
    assert str(stage) in output
    assert not (folder / "codes.txt").exists()


def test_staging_of_a_removed_checkout_is_cleared(tmp_path):
    tool("make")
    tool("iverilog")

    # stage the control of two copies, then remove one copy
    gone, kept = tmp_path / "gone", tmp_path / "kept"
    stages = {}
    for folder in (gone, kept):
        folder.mkdir()
        tracked_copy(folder)
        result = run(["make", "rtl"], folder, BUILD_SECONDS)
        assert result.returncode == 0, f"make rtl failed in {folder}"
        found = set(STAGE.findall((folder / "build" / "rtl" / "adc_ctrl_cosim.spice").read_text()))
        assert len(found) == 1
        stages[folder] = Path(found.pop())
        assert (stages[folder] / "checkout").read_text().strip() == str(folder)
    shutil.rmtree(gone)

    # stage again from the copy that is left
    try:
        result = run(["make", "rtl"], kept, BUILD_SECONDS)
        assert result.returncode == 0, "make rtl failed"
        assert not stages[gone].exists(), f"{stages[gone]} of a removed checkout is still there"
        assert (stages[kept] / "adc_ctrl.vvp").is_file()
        print(f"{stages[gone]} cleared, {stages[kept]} kept", flush=True)
    finally:
        for stage in stages.values():
            shutil.rmtree(stage, ignore_errors=True)
