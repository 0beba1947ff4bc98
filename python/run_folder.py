"""Sign-off run folder"""

import csv
import json
import math
import re
import subprocess
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# Sources by the cells that a bench simulated from their extraction
NETLISTS = {(): "schematic", ("cdac",): "extracted C-DAC, schematic blocks",
            ("cdac_drv",): "extracted drivers, schematic blocks",
            ("cdac", "cdac_drv"): "extracted C-DAC and drivers, schematic blocks",
            ("latch", "preamp"): "extracted preamp and latch",
            ("cdac", "cdac_drv", "latch", "preamp", "sampler"): "every block extracted"}

# Logs that carry a bench's printed figures, in the order they are merged
FIGURE_LOGS = ("run.log", "post.log", "command.log")

# The static bench's transistor run prints its inputs and LSB in convert/run.log,
# and the bench prints the codes in command.log. Entries are paths inside the
# corner's folder.
STATIC_LOGS = ("convert/run.log", "command.log")

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def point(corner, vdd=None, sample=None):
    name = corner
    if vdd is not None:
        name += f"_vdd_{vdd}"
    if sample is not None:
        name += f"_sample_{sample}"
    return name


def read_csv(path, columns):
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != columns:
        raise RunError(f"{path}: expected the columns {','.join(columns)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise RunError(f"{path}, line {number}: {len(row)} fields, expected {len(columns)}")
        table.append(row)
    return table


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: '{text}' is not finite")
    return value


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise RunError(f"{self.folder}: no such run folder")

    # Checkout that made the run, three levels up from build/signoff/NAME
    @property
    def checkout(self):
        return self.folder.resolve().parents[2]

    def commit(self):
        try:
            commit = subprocess.run(["git", "-C", str(self.checkout), "rev-parse", "--short", "HEAD"],
                                    capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            raise RunError(f"{self.checkout}: not a git checkout, so name the run's commit with --commit") from None
        return commit

    def report(self):
        path = self.folder / "report.json"
        if not path.is_file():
            raise RunError(f"{path}: no such report")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RunError(f"{path}: not JSON ({error})") from None
        if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
            raise RunError(f"{path}: no checks")
        for key in ("name", "verdict", "version"):
            if not isinstance(report.get(key), str):
                raise RunError(f"{path}: no {key}")
        spec = report["checks"].get("spec")
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
            raise RunError(f"{path}: no spec check with its items and notes")
        return report

    # Figures of every row, by row name: a list of (where, value)
    def values(self):
        path = self.folder / "spec" / "values.csv"
        values = {}
        for number_, (row, where, value, _unit, _netlist) in enumerate(read_csv(path, VALUES_HEADER), 2):
            if not row or not where:
                raise RunError(f"{path}, line {number_}: a row and its place are needed")
            values.setdefault(row, []).append((where, number(value, f"{path}, line {number_}")))
        return values

    def bench(self, bench, name):
        return self.folder / "spec" / bench / name

    def has_bench(self, bench):
        return (self.folder / "spec" / bench).is_dir()

    def file(self, bench, name, filename):
        path = self.bench(bench, name) / filename
        if not path.is_file():
            raise RunError(f"{path}: no such file")
        return path

    def figures(self, bench, name, logs=FIGURE_LOGS):
        folder = self.bench(bench, name)
        if not folder.is_dir():
            raise RunError(f"{folder}: no such folder, so the run holds no {bench} bench at {name}")
        found = [folder / log for log in logs if (folder / log).is_file()]
        if not found:
            raise RunError(f"{folder}: none of {', '.join(logs)}")
        figures = {}
        for path in found:
            for key, numbers in parse_figures(path.read_text(errors="replace")).items():
                figures.setdefault(key, []).extend(numbers)
        return figures

    def figure(self, bench, name, key, logs=FIGURE_LOGS):
        numbers = self.figures(bench, name, logs).get(key)
        if not numbers:
            raise RunError(f"{self.bench(bench, name)}: no line '{key} = number'")
        return numbers[-1]

    # Inputs (V), LSB (V) and codes of one static run
    def static_record(self, corner):
        figures = self.figures("static", corner, STATIC_LOGS)
        folder = self.bench("static", corner)
        count = 0
        while f"input_{count + 1}" in figures:
            count += 1
        if count == 0:
            raise RunError(f"{folder}: no line 'input_1 = number'")
        missing = [f"code_{index}" for index in range(1, count + 1) if f"code_{index}" not in figures]
        if missing or "lsb_v" not in figures:
            raise RunError(f"{folder}: no {', '.join(missing or ['lsb_v'])}")
        inputs = [figures[f"input_{index}"][-1] for index in range(1, count + 1)]
        codes = [int(figures[f"code_{index}"][-1]) for index in range(1, count + 1)]
        return inputs, figures["lsb_v"][-1], codes

    # Sources of a bench's netlist
    def source(self, bench):
        """What a bench simulated, named by the cells taken from their extraction"""
        cells = self.extracted_cells(bench)
        if cells is None:
            return "no netlist in the run"
        own = tuple(cell for cell in cells if not cell.startswith("sky130_"))
        text = NETLISTS.get(own, "extracted " + ", ".join(own) + ", schematic blocks")
        return text + (", extracted kit cells" if len(own) < len(cells) else "")

    def extracted_cells(self, bench):
        """Cells that a bench simulated from their extraction, or None with no netlist in the run"""
        cells = sorted((self.folder / "spec" / bench).rglob("cells.spice"))
        if not cells:
            return None
        text = "".join(path.read_text(errors="replace") for path in cells)
        return sorted(set(re.findall(r"^\*\s*(\S+), extracted by", text, re.M | re.I)))
