"""Known answers for the command-bench steps"""

import shutil

import pytest

import adc_post
import command_bench
import comparator_offset
import ripple_bench

DIVIDER = """Divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
op
echo "divided = $&v(b)"
quit
.endc
.end
"""

BROKEN = """Broken
V1 a 0 1.2
R1 a 0 1k
.control
op
print v(nosuch)
quit
.endc
.end
"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@needs_ngspice
def test_run_returns_the_output(tmp_path):
    print("a 1k over 3k divider of 1.2 V gives 0.9 V")
    output = command_bench.run_ngspice(tmp_path / "divider", "divider.sp", DIVIDER)
    values = adc_post.parse_values(output)
    assert values["divided"] == [pytest.approx(0.9)]
    assert (tmp_path / "divider" / "run.log").is_file()


@needs_ngspice
def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(command_bench.BenchError):
        command_bench.run_ngspice(tmp_path / "broken", "broken.sp", BROKEN)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(command_bench.BenchError, match="not set"):
        command_bench.environment()
    assert comparator_offset.main() == 1
    assert ripple_bench.main() == 1


@pytest.mark.parametrize("text, select", [("", 0), ("0", 0), ("1", 1), ("2", 2), ("3", 3), ("1.0", 1), (" 2 ", 2)])
def test_ramp_select_from_the_environment(monkeypatch, text, select):
    monkeypatch.setenv("SIGNOFF_RSEL", text)
    assert command_bench.ramp_select() == select


def test_ramp_select_defaults_to_the_specified_mode(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    assert command_bench.ramp_select() == 0


@pytest.mark.parametrize("text", ["4", "-1", "1.5", "one", "nan"])
def test_bad_ramp_select_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RSEL", text)
    with pytest.raises(command_bench.BenchError, match="SIGNOFF_RSEL"):
        command_bench.ramp_select()


def test_staged_control_follows_the_includes(tmp_path):
    print("a relative include, then an absolute one, reach the program")
    stage = tmp_path / "stage"
    stage.mkdir()
    program = stage / "adc_ctrl.vvp"
    program.write_text("#! vvp\n")
    (stage / "model.spice").write_text(f'.model adc_ctrl d_cosim simulation="ivlng" sim_args=["{program}"]\n')
    (tmp_path / "cosim.spice").write_text(f".include {stage / 'model.spice'}\n")
    (tmp_path / "top.spice").write_text("* top\n.include cosim.spice\n")
    assert command_bench.staged_control(tmp_path / "top.spice") == [program]

    program.unlink()
    with pytest.raises(command_bench.BenchError, match="adc_ctrl.vvp is missing"):
        command_bench.staged_control(tmp_path / "top.spice")
    (stage / "model.spice").unlink()
    with pytest.raises(command_bench.BenchError, match="no such include"):
        command_bench.staged_control(tmp_path / "top.spice")


def test_project_top_reaches_the_staged_control():
    print("the top level reaches the compiled control through make rtl's include")
    include = command_bench.ROOT / "build" / "rtl" / "adc_ctrl_cosim.spice"
    if not include.is_file():
        pytest.fail(f"{include} is missing: run make rtl before the tests")
    programs = command_bench.staged_control(command_bench.TOP)
    assert len(programs) == 1
    assert str(programs[0]) == str(programs[0]).lower()
