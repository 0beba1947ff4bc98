"""Conversion control in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "adc_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_adc_ctrl.sv"
PORTS = ["clk", "rst_n", "comp", "rsel", "smp", "pre_smp", "dp", "dn", "dout", "done"]
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, timeout):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    print(result.stdout)
    print(result.stderr)
    return result


def test_ports_in_order():
    text = RTL.read_text()
    header = re.search(r"module\s+adc_ctrl\s*\((.*?)\);", text, re.S)
    assert header, "no module adc_ctrl header"
    names = re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", header.group(1))
    assert names == PORTS
    assert "`timescale" in text


def test_compiles_as_cosim_top(tmp_path):
    output = tmp_path / "adc_ctrl.vvp"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-o", output, RTL], timeout=60)
    assert result.returncode == 0, "compile failed"
    assert "warning" not in (result.stdout + result.stderr).lower()

    # Check that adc_ctrl is the only root scope
    roots = re.findall(r'\.scope module, "(\w+)" "\w+" \d+ \d+;', output.read_text())
    assert roots == ["adc_ctrl"]


def test_bench(tmp_path):
    output = tmp_path / "tb_adc_ctrl.vvp"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-o", output, RTL, BENCH], timeout=60)
    assert result.returncode == 0, "compile failed"

    result = run([tool("vvp"), "-n", output], timeout=300)
    assert result.returncode == 0, "vvp failed"
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    assert lines, "no output from the bench"
    closing = CLOSING.match(lines[-1])
    assert closing, f"no closing line, last line was {lines[-1]!r}"
    passed, failed = map(int, closing.groups())
    assert failed == 0, f"{failed} cases failed"
    assert passed >= 20
    assert "reset_unknowns = 0" in lines
    assert not [line for line in lines if line.startswith("FAIL")]
