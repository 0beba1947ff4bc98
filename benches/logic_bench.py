#!/usr/bin/env python3
"""Logic bench of the control around the model"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/adc_ctrl.sv", "model/adc_model.sv", "tests/rtl/tb_logic.sv"]
PARAMS = "model/ideal.params"
FIGURES = ("failures", "reset_unknowns")
TIMEOUT = 600


class BenchError(Exception):
    pass


def read_figures(text):
    """Each figure of the bench, printed exactly once as a whole number."""
    values = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(lines)}")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise BenchError(f"{name} is not a count: {lines[0]!r}")
        values[name] = int(lines[0])
    return values


def run(command, timeout):
    print("logic: running", " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {timeout} s")
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    program = work / "tb_logic.vvp"
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        for source in SOURCES + [PARAMS]:
            if not (ROOT / source).is_file():
                raise BenchError(f"missing {source}")

        # Compile the control, the model and the bench
        run(["iverilog", "-g2012", "-Wall", "-o", program] + SOURCES, 120)

        # Run conversions and resets
        output = run(["vvp", "-n", program, f"+model_params={PARAMS}"], TIMEOUT)
        read_figures(output)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
