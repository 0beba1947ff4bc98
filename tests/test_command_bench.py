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
