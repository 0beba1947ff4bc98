"""Logic bench runner"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_figures_read():
    assert logic_bench.read_figures(text("passed.txt")) == {"failures": 1, "reset_unknowns": 12}


@pytest.mark.parametrize("name", ["no_reset.txt", "garbled.txt", "twice.txt"])
def test_figures_refused(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(text(name))


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "SOURCES", logic_bench.SOURCES + ["tests/rtl/absent.sv"])
    assert logic_bench.main() != 0


def test_bench_compiles_and_prints_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    figures = logic_bench.read_figures(capsys.readouterr().out)
    assert set(figures) == {"failures", "reset_unknowns"}


def test_compile_error_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "SOURCES", logic_bench.SOURCES + ["tests/cases/logic/broken.sv"])
    assert logic_bench.main() != 0
