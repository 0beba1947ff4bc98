"""Flow report reader"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "python" / "flow_report.py"
sys.path.insert(0, str(ROOT / "python"))

import flow_report  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def run(timing="timing.log", route="route.log", netlists=("registered.v",)):
    command = [sys.executable, SCRIPT, "--timing", CASES / timing, "--route-log", CASES / route]
    for netlist in netlists:
        command += ["--netlist", CASES / netlist]
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    print(result.stderr)
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_slack_keeps_sign():
    assert flow_report.figure(text("timing.log"), "setup_slack_ns") == 37.745
    assert flow_report.figure(text("timing.log"), "hold_slack_ns") == -0.042


def test_slack_refuses_garbled_and_missing():
    with pytest.raises(flow_report.ReportError):
        flow_report.figure(text("timing_garbled.log"), "hold_slack_ns")
    with pytest.raises(flow_report.ReportError):
        flow_report.figure(text("timing_no_hold.log"), "hold_slack_ns")


def test_violations_of_last_iteration():
    assert flow_report.route_violations(text("route.log")) == 2


def test_violations_refuse_garbled_and_unfinished():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text("route_garbled.log"))
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text("route_unfinished.log"))


def test_flops_through_buffers_and_assignments():
    assert flow_report.unregistered_outputs(text("registered.v")) == []


def test_inverters_counted():
    misses = flow_report.unregistered_outputs(text("inverted.v"))
    assert [line.split(":")[0] for line in misses] == ["dn[0]", "dn[1]"]


def test_netlist_refuses_missing_port_and_garbled_line():
    with pytest.raises(flow_report.ReportError):
        flow_report.unregistered_outputs(text("no_dn.v"))
    with pytest.raises(flow_report.ReportError):
        flow_report.unregistered_outputs(text("garbled.v"))


def test_select_reaches_one_flop():
    assert flow_report.unsynchronised_inputs(text("registered.v")) == []
    assert flow_report.unsynchronised_inputs(text("inverted.v")) == []


def test_select_beyond_its_synchroniser_counted():
    misses = flow_report.unsynchronised_inputs(text("unsynchronised.v"))
    assert [line.split(":")[0] for line in misses] == ["rsel[0]", "rsel[1]"]
    assert "nor2" in misses[1]


def test_select_refuses_missing_port_and_garbled_line():
    with pytest.raises(flow_report.ReportError):
        flow_report.unsynchronised_inputs(text("registered.v"), names=("scan_in",))
    with pytest.raises(flow_report.ReportError):
        flow_report.unsynchronised_inputs(text("registered.v"), names=("dp",))
    with pytest.raises(flow_report.ReportError):
        flow_report.unsynchronised_inputs(text("garbled.v"))


def test_command_prints_figures():
    result = run()
    assert result.returncode == 0
    assert figures(result.stdout) == {
        "setup_slack_ns": 37.745,
        "hold_slack_ns": -0.042,
        "route_violations": 2,
        "unregistered_outputs": 0,
    }


def test_command_counts_misses_in_either_netlist():
    for order in (("registered.v", "inverted.v"), ("inverted.v", "registered.v")):
        result = run(netlists=order)
        assert result.returncode == 0
        assert figures(result.stdout)["unregistered_outputs"] == 2


def test_command_refuses_select_beyond_its_synchroniser():
    for order in (("registered.v", "unsynchronised.v"), ("unsynchronised.v", "registered.v")):
        result = run(netlists=order)
        assert result.returncode != 0
        assert "setup_slack_ns" not in result.stdout
        assert "unsynchronised in unsynchronised.v: rsel[1]" in result.stdout


def test_command_fails_without_inputs():
    assert run(timing="absent.log").returncode != 0
    assert run(route="absent.log").returncode != 0
    assert run(netlists=("registered.v", "absent.v")).returncode != 0
    assert run(route="route_garbled.log").returncode != 0
    assert run(netlists=("garbled.v",)).returncode != 0
