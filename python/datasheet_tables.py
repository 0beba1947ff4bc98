#!/usr/bin/env python3
"""Datasheet result tables"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure  # noqa: E402
from run_folder import CORNERS, Run, RunError  # noqa: E402

SCRIPT = "python/datasheet_tables.py"
BEGIN = "<!-- begin generated {} -->"
END = "<!-- end generated {} -->"
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (.+?):")

# Row sources that are not read from a bench's netlist
SOURCES = {"model": "model", "logic": "RTL around the model", "flow": "routed control"}
FIGURE_SOURCES = {"static.agree_lsb": "model against extracted C-DAC"}

# Noise and linearity budget of the architecture, section Budgets
BUDGET_TOTAL_MV = 0.78
BUDGET_SNDR_DB = 60.0
IDEAL_SPAN_UNITS = 15 / 16


# Bench figures that no row holds: bench, figure, what it is, unit, points
# Points are the corner runs, the mismatch samples at a corner, or the supplies of the ripple bench.
BENCH_FIGURES = [
    ("static", "gain_err_pct", "gain error, eight inputs", "%", "corners"),
    ("static", "offset_lsb", "raw offset, nominal devices", "LSB", "corners"),
    ("static", "offset_lsb", "raw offset, mismatch samples", "LSB", "samples"),
    ("cdac", "settle_msb_ns", "MSB bottom-plate settling to 1/4 LSB", "ns", "corners"),
    ("sampler", "injection_lsb", "differential step at the sampling edge, full-scale input, with the preamp's tail switch closing on the same edge", "LSB", "corners"),
    ("sampler", "droop_lsb", "droop of the held top plates over 22 us", "LSB", "corners"),
    ("comparator", "t_decision_ns", "decision at 2.3 mV, from the plate step", "ns", "corners"),
    ("preamp", "gain_db", "preamp DC gain", "dB", "corners"),
    ("preamp", "bandwidth_mhz", "preamp bandwidth", "MHz", "corners"),
    ("preamp", "noise_mv", "preamp input noise, .noise estimate", "mV rms", "corners"),
    ("preamp", "latch_t_int_ps", "latch integration time", "ps", "corners"),
    ("preamp", "latch_input_noise_mv", "latch noise at its own input, estimate", "mV rms", "corners"),
    ("preamp", "latch_noise_mv", "latch noise at the ADC input, estimate", "mV rms", "corners"),
    ("preamp", "comparator_noise_mv", "comparator noise, root-sum-square of both", "mV rms", "corners"),
    ("comparator_offset", "offset_mv", "comparator offset, mismatch samples", "mV", "samples"),
    ("comparator_offset", "preamp_mv", "preamp share of the offset", "mV", "samples"),
    ("comparator_offset", "latch_mv", "latch share of the offset", "mV", "samples"),
    ("ripple", "shift_lsb", "code shift under ripple, both supplies", "LSB", "supplies"),
    ("power", "avdd_uw", "avdd power", "uW", "corners"),
    ("power", "vrefp_uw", "vrefp power, reference charge, drivers and preamp bias", "uW", "corners"),
    ("power", "analog_uw", "analog power", "uW", "corners"),
    ("power", "digital_uw", "dvdd power, kit buffers", "uW", "corners"),
    ("model", "sndr_db", "SNDR, 1 kHz input near full scale", "dB", "corners"),
    ("model", "dnl_lsb", "DNL, worst of 40 seeds", "LSB", "corners"),
    ("model", "inl_lsb", "INL, worst of 40 seeds", "LSB", "corners"),
]


# Ramp-select modes: select value, ramp bits, clocks a conversion
MODES = [(0, 4, 26), (1, 3, 19), (2, 2, 16)]
CLOCK_HZ = 1e6


class TableError(Exception):
    pass


class Row:
    def __init__(self, entry, corners, origin):
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.low, self.high = entry.get("min"), entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = list(entry.get("corners", corners))
        self.origin = origin
        count = max(int(entry.get("samples", 1)), 1)
        for values in entry.get("at", {}).values():
            count *= len(values) if isinstance(values, list) else 1
        self.expected = count

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "none"

    # Margin to the nearer bound; the least margin is the worst
    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins) if margins else -abs(value)


def read_config(path):
    """Rows and corners of a configuration and its includes, in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None

    entries, corners, kind = [], [], config.get("kind")
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = tomllib.loads((path.parent.parent / include).read_text())
        corners += [corner["name"] for corner in included.get("corner", [])]
        entries += [(entry, "specification") for entry in included.get("spec", [])]
        kind = kind or included.get("kind")
    corners += [corner["name"] for corner in config.get("corner", [])]
    entries += [(entry, "project") for entry in config.get("spec", [])]
    if not entries:
        raise TableError(f"{path}: no [[spec]] row")
    return [Row(entry, corners, origin) for entry, origin in entries], kind


def number_text(value):
    # Print rounding residue such as an offset of -2.8e-14 LSB as zero
    if abs(value) < 1e-9:
        return "0"
    return f"{value:.4g}"


def span_text(numbers):
    low, high = min(numbers), max(numbers)
    return number_text(low) if low == high else f"{number_text(low)} to {number_text(high)}"


def worst(row, entries):
    """(where, value) with the least margin to the row's limit."""
    if not entries:
        return None
    return min(entries, key=lambda entry: row.margin(entry[1]))


def row_result(row, report):
    spec = report["checks"]["spec"]
    if row.stretch:
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note) if isinstance(note, str) else None
            if match and match.group(1) == row.name:
                status = match.group(2)
                if status.startswith("not measured"):
                    return "stretch, not run"
                return "stretch, " + ("met" if status.startswith("met") else "missed" if status.startswith("missed") else status)
        return "stretch, missing from the report"
    items = [item for item in spec["items"] if isinstance(item, dict) and item.get("name") == row.name]
    if not items:
        return "missing from the report"
    item = items[0]
    if item.get("status") == "pass":
        return "met"
    if item.get("status") == "fail":
        return "open (pending)" if item.get("pending") else "not met"
    raise TableError(f"report: row {row.name} has the status {item.get('status')!r}")


def corner_text(row, entries, corner):
    if corner not in row.corners:
        return ""
    if not entries:
        return "not run"
    found = [value for where, value in entries if where.split()[0] == corner]
    if not found:
        return "missing"
    text = span_text(found)
    if len(found) < row.expected:
        text += f" ({row.expected - len(found)} of {row.expected} missing)"
    return text


def source(run, row):
    if row.figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[row.figure]
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    return run.source(row.bench)


class Configuration:
    """One sign-off run with its configuration."""

    def __init__(self, folder, config=None):
        self.run = Run(folder)
        try:
            self.report = self.run.report()
            self.values = self.run.values()
        except RunError as error:
            raise TableError(str(error)) from None
        self.name = self.report["name"]
        path = Path(config) if config else self.run.checkout / "signoff" / f"{self.name}.toml"
        self.rows, self.kind = read_config(path)
        known = {row.name for row in self.rows}
        strays = sorted(set(self.values) - known)
        if strays:
            raise TableError(f"{self.run.folder}: values.csv has rows that {path} lacks: {', '.join(strays)}")

    def entries(self, name):
        return self.values.get(name, [])

    def worst_value(self, name):
        rows = [row for row in self.rows if row.name == name]
        return worst(rows[0], self.entries(name)) if rows else None


def results_tables(configurations):
    lines = []
    for origin in ("specification", "project"):
        lines += ["", f"Rows of the {origin}:" if origin == "project" else "Rows of the specification:", "",
                  "| row | figure | limit | unit | tt | ss_cold | ff_hot | source | result |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for configuration in configurations:
            for row in configuration.rows:
                if row.origin != origin:
                    continue
                entries = configuration.entries(row.name)
                cells = [corner_text(row, entries, corner) for corner in CORNERS]
                name = row.name + (" (stretch)" if row.stretch else "")
                lines.append(f"| {name} | {row.figure} | {row.limit()} | {row.unit} | " + " | ".join(cells)
                             + f" | {source(configuration.run, row) if entries else ''} | {row_result(row, configuration.report)} |")
    return lines


def checks_table(configurations):
    lines = ["", "| configuration | check | result |", "|---|---|---|"]
    for configuration in configurations:
        for check, body in configuration.report["checks"].items():
            if not isinstance(body, dict) or body.get("status") in (None, "n/a"):
                continue
            lines.append(f"| {configuration.name} | {check} | {body['status']} |")
            if check == "faults":
                for item in body.get("items", []):
                    lines.append(f"| {configuration.name} | planted fault {item.get('name')} | {item.get('status')} |")
    return lines


def summary_table(configurations):
    lines = ["| row | row of | limit | worst | where | source | result |", "|---|---|---|---|---|---|---|"]
    for origin in ("specification", "project"):
        for configuration in configurations:
            for row in configuration.rows:
                if row.origin != origin:
                    continue
                entries = configuration.entries(row.name)
                found = worst(row, entries)
                value, where = (f"{number_text(found[1])} {row.unit}".strip(), found[0]) if found else ("not run", "")
                name = row.name + (" (stretch)" if row.stretch else "")
                lines.append(f"| {name} | {row.origin} | {(row.limit() + ' ' + row.unit).strip()} | {value} | {where} | "
                             f"{source(configuration.run, row) if entries else ''} | {row_result(row, configuration.report)} |")
    return lines


def run_sentence(configurations, commit):
    verdicts = ", ".join(f"SIGNOFF {configuration.report['verdict']} on {configuration.name}" for configuration in configurations)
    version = configurations[0].report["version"]
    return (f"Generated by `{SCRIPT}` from the sign-off run of commit {commit} (signoff {version}, {verdicts}). "
            "Edit the script, not this section.")


def model_figure(configuration, corner, key):
    """A model bench figure at one corner, or None when the bench left none."""
    if not configuration.run.has_bench("model"):
        return None
    try:
        return configuration.run.figure("model", corner, key)
    except RunError:
        return None


def worst_text(configuration, name, unit):
    found = configuration.worst_value(name)
    return f"{number_text(found[1])} {unit} at {found[0]}" if found else "not run"


def model_worst_text(adc, key, unit):
    """The model bench's figure of largest magnitude over the corners, with its corner."""
    found = [(corner, model_figure(adc, corner, key)) for corner in CORNERS]
    found = [(corner, value) for corner, value in found if value is not None]
    if not found:
        return "not run"
    corner, value = max(found, key=lambda entry: abs(entry[1]))
    return f"{number_text(value)} {unit} at {corner}"


def cubic_rms_text(adc):
    """The largest third harmonic that the fitted cubic of the sampled error puts on the SNDR tone."""
    found = []
    for corner in CORNERS:
        cubic, amplitude = model_figure(adc, corner, "sample_c3"), model_figure(adc, corner, "amplitude_vppd")
        if cubic is not None and amplitude is not None:
            found.append((abs(cubic) * (amplitude / 2) ** 3 / 4 / math.sqrt(2) * 1e3, cubic, corner))
    if not found:
        return "not run"
    rms, cubic, corner = max(found)
    return f"{number_text(rms)} mV rms at {corner} (c3 {number_text(cubic)} V/V^3)"


def budget_table(adc, cdac, sampler=None):
    inl_text = model_worst_text(adc, "inl_lsb", "LSB worst,")
    ktc_text = model_worst_text(adc, "ktc_noise_mv", "mV rms")
    held_text = model_worst_text(adc, "sampled_error_lsb_7", "LSB")
    cubic_text = cubic_rms_text(adc)

    span_text_ = "not run"
    if cdac and cdac.entries("lsb_group_span"):
        numbers = [value for _, value in cdac.entries("lsb_group_span")]
        span_text_ = f"LSB-group span {span_text(numbers)} MSB units against {IDEAL_SPAN_UNITS:g}"

    settle, droop = worst_text(adc, "sampler_settling", "LSB"), worst_text(adc, "sampler_droop", "LSB")
    step = "not run"
    if sampler and sampler.entries("sampler_injection"):
        step = ", ".join(f"{number_text(value)} LSB at {corner}" for corner, value in sampler.entries("sampler_injection"))
    return [
        "| source | budget | from the run | made by |",
        "|---|---|---|---|",
        "| quantization, 1 LSB / sqrt(12) | 0.676 mV rms | | exact |",
        f"| kT/C, 2 kT over the 0.96 pF switched array at 85 C | 0.10 mV rms | {ktc_text} | model bench, 2 kT over the measured array |",
        f"| comparator, preamp and latch | 0.25 mV rms | {worst_text(adc, 'comparator_noise', 'mV rms')} | {adc.run.source('preamp')}, .noise estimate |",
        f"| cubic of the sampled charge, third harmonic of the SNDR tone | 0.06 mV rms | {cubic_text} | model bench's array deck, {adc.run.source('model')} |",
        f"| INL from capacitor mismatch | 0.20 mV rms | {inl_text} | model |",
        f"| bridge sawtooth after compensation | 0.10 mV rms | {span_text_} | extracted C-DAC |",
        f"| sampler settling, droop and charge injection | 0.15 mV rms | settling {settle}, droop {droop}, the sampler's own step at the sampling edge {step}, held error at +1.1 V, mostly gain, {held_text} | {adc.run.source('sampler')}; the step from the sampler's own configuration |",
        f"| total, against the SNDR | {BUDGET_TOTAL_MV} mV rms, {BUDGET_SNDR_DB} dB | {worst_text(adc, 'sndr', 'dB')} | model |",
        f"| DNL, worst of 40 seeds | 0.90 LSB | {worst_text(adc, 'dnl', 'LSB')} | model |",
    ]


def range_table(adc):
    lines = ["| corner | full scale, cdac.full_scale_vppd (Vppd) | span that no seed clips, model.noclip_range_vppd (Vppd) "
             "| SNDR input, model.amplitude_vppd (Vppd) |", "|---|---|---|---|"]
    for corner in CORNERS:
        try:
            full_scale = number_text(adc.run.figure("cdac", corner, "full_scale_vppd"))
        except RunError:
            full_scale = "not run"
        cells = [model_figure(adc, corner, key) for key in ("noclip_range_vppd", "amplitude_vppd")]
        lines.append(f"| {corner} | {full_scale} | " + " | ".join("not run" if cell is None else number_text(cell) for cell in cells) + " |")
    return lines


def bench_points(run, bench, corner, points):
    folder = run.folder / "spec" / bench
    if points == "corners":
        return [corner] if (folder / corner).is_dir() else []
    pattern = f"{corner}_sample_*" if points == "samples" else f"{corner}_vdd_*"
    return sorted(path.name for path in folder.glob(pattern) if points == "samples" or "_sample_" not in path.name)


def bench_figure_text(run, bench, key, corner, points):
    if not run.has_bench(bench):
        return "not run"
    names = bench_points(run, bench, corner, points)
    if not names:
        return ""
    numbers = []
    for name in names:
        try:
            numbers.append(run.figure(bench, name, key))
        except RunError:
            return "missing"
    return span_text(numbers)


def figures_table(adc):
    lines = ["| figure | what it is | unit | tt | ss_cold | ff_hot |", "|---|---|---|---|---|---|"]
    for bench, key, about, unit, points in BENCH_FIGURES:
        cells = [bench_figure_text(adc.run, bench, key, corner, points) for corner in CORNERS]
        lines.append(f"| {bench}.{key} | {about} | {unit} | " + " | ".join(cells) + " |")
    return lines


def mode_point(run, bench, corner, select):
    """Run folder name of a bench at a corner in one mode, or None when the run has none."""
    if select == 0:
        return corner if run.bench(bench, corner).is_dir() else None
    found = sorted(path.name for path in (run.folder / "spec" / bench).glob(f"{corner}_rsel_{select}*")
                   if "_vdd_" not in path.name and "_sample_" not in path.name)
    return found[0] if found else None


def mode_figure(run, bench, corner, select, key):
    name = mode_point(run, bench, corner, select)
    if name is None:
        return None
    try:
        return run.figure(bench, name, key)
    except RunError:
        return None


def modes_table(adc):
    """Each mode's rate, SNDR, DNL, analog power and Walden figure of merit at tt."""
    lines = ["| rsel | ramp bits | SAR bits | clocks | rate (kS/s) | SNDR at tt (dB) | worst DNL (LSB) "
             "| analog power at tt (uW) | figure of merit at tt (fJ/step) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for select, ramp_bits, clocks in MODES:
        rate = CLOCK_HZ / clocks
        sndr = mode_figure(adc.run, "model", "tt", select, "sndr_db")
        power = mode_figure(adc.run, "power", "tt", select, "analog_uw")
        dnl = [mode_figure(adc.run, "model", corner, select, "dnl_lsb") for corner in CORNERS]
        dnl = [value for value in dnl if value is not None]
        merit = "not run"
        if sndr is not None and power is not None:
            merit = number_text(adc_measure.walden_fj(power, sndr, rate))
        cells = [f"{select:02b}", str(ramp_bits), str(10 - ramp_bits), str(clocks), f"{rate / 1e3:.2f}",
                 "not run" if sndr is None else number_text(sndr),
                 f"{number_text(max(dnl))} over {len(dnl)} corners" if dnl else "not run",
                 "not run" if power is None else number_text(power), merit]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "SNDR and DNL come from the model, with parameters from block simulations at the corner. "
              f"Analog power comes from the power testbench ({adc.run.source('power')}). "
              "The figure of merit is power / (2^ENOB x rate) with ENOB = (SNDR - 1.76) / 6.02, "
              "from those two figures at tt."]
    return lines


def model_plots(adc):
    if not adc.entries("sndr") and not adc.entries("dnl"):
        return ["The model bench gave no figure in this run, so there are no model plots."]
    return ["![DNL and INL of the worst seed](img/linearity.png)", "",
            "![Worst DNL of each seed](img/seeds.png)", "",
            "![Spectrum at the worst corner](img/spectrum.png)"]


def replace_section(text, name, lines, path):
    begin, end = BEGIN.format(name), END.format(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{path}: needs exactly one '{begin}' before one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines).strip("\n") + "\n" + end + tail


def write_sections(path, sections):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such document")
    text = path.read_text()
    for name, lines in sections.items():
        text = replace_section(text, name, lines, path)
    path.write_text(text)
    print(f"wrote {', '.join(sections)} into {path}", flush=True)


def sections(configurations, commit):
    by_name = {configuration.name: configuration for configuration in configurations}
    if "adc" not in by_name:
        raise TableError("no run of the adc configuration among the run folders")
    adc, cdac = by_name["adc"], by_name.get("cdac")
    sentence = run_sentence(configurations, commit)
    datasheet = {
        "results": [sentence, *results_tables(configurations), "", "Checks of the same run:", *checks_table(configurations)],
        "budget": [sentence, "", *budget_table(adc, cdac, by_name.get("sampler"))],
        "range": [sentence, "", *range_table(adc)],
        "figures": [sentence, "", *figures_table(adc)],
        "model plots": model_plots(adc),
        "modes": [sentence, "", *modes_table(adc)],
    }
    readme = {"results": [sentence, "", *summary_table(configurations)]}
    return datasheet, readme


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the datasheet's result tables from sign-off run folders")
    parser.add_argument("runs", nargs="+", help="run folders, such as build/signoff/adc build/signoff/cdac")
    parser.add_argument("--commit", help="the commit the run was made on (default: HEAD of the run's checkout)")
    parser.add_argument("--config", action="append", default=[], metavar="NAME=PATH",
                        help="configuration of a run (default: signoff/NAME.toml in the run's checkout)")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(arguments)

    try:
        configs = dict(entry.split("=", 1) for entry in args.config)
        configurations = []
        for folder in args.runs:
            print(f"reading {folder}", flush=True)
            name = Run(folder).report()["name"]
            configurations.append(Configuration(folder, configs.get(name)))
        commit = args.commit or configurations[0].run.commit()
        datasheet, readme = sections(configurations, commit)
        write_sections(args.datasheet, datasheet)
        write_sections(args.readme, readme)
    except (TableError, RunError, OSError, ValueError) as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
