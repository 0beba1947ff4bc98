#!/usr/bin/env python3
"""Bench post-processing"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure  # noqa: E402

MODES = ("convert", "static", "ripple", "power", "mode_change")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INPUT = re.compile(r"^input_(\d+)$")
RANGE = re.compile(r"^range_(\d+)$")
CHANGE = re.compile(r"^change_(\d+)$")
FULL_CODE = 1023

# Conversion timing of the harness
# Rising clk edges fall on whole microseconds, and the first conversion after
# reset runs 26 clocks whatever the select and loads its code at 29 us.
CLOCK_US = 1.0
FIRST_DONE_US = 29.0
RESET_CLOCKS = 26
CLOCKS = {0: 26, 1: 19, 2: 16, 3: 26}

# A select change made in clock j of an N-clock conversion (clock 0 the first
# sample clock) applies from the next conversion if j <= N - 4
SELECT_LATENCY = 4

# Done rises a few ns after its clk edge, and a change within 50 ns of an edge
# could be caught on either side of it
DONE_SLACK_US = 0.25
CHANGE_GUARD_US = 0.05

RIPPLED = 4
FUNCTION_INPUTS = 4
POWER_CONVERSIONS = 3

# Codes of the same input in two modes may differ by one. The input sits at
# the centre of an ideal code, not of the converter's own code, so it can lie a
# fraction of an LSB from a transition, and the SAR and the ramp resolve the low
# bits on different DAC steps, which moves that transition slightly.
REPEAT_CODES = 1


class PostError(Exception):
    pass


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            name, number = match.groups()
            values.setdefault(name, []).append(float(number))
    return values


def read_log(path):
    if not path.is_file():
        raise PostError(f"{path}: no such log")
    return parse_values(path.read_text(errors="replace"))


def required(values, name):
    if name not in values:
        raise PostError(f"run.log has no line '{name} = number'")
    printed = set(values[name])
    if len(printed) > 1:
        raise PostError(f"{name} printed with different values: {sorted(printed)}")
    value = values[name][0]
    if not math.isfinite(value):
        raise PostError(f"{name} is not finite")
    return value


def numbered(values, pattern, prefix, first=1):
    numbers = sorted(int(pattern.match(name).group(1)) for name in values if pattern.match(name))
    if numbers != list(range(first, first + len(numbers))):
        raise PostError(f"{prefix} lines are not numbered {first} to {first + len(numbers) - 1}: {numbers}")
    return [required(values, f"{prefix}_{number}") for number in numbers]


def read_inputs(values):
    inputs = numbered(values, INPUT, "input")
    if not inputs:
        raise PostError("run.log has no line 'input_1 = number'")
    return inputs


def read_range_inputs(values):
    """Full-scale and over-range inputs converted after the DC inputs, if any"""
    count = required(values, "range_count")
    if count < 0 or count != int(count):
        raise PostError(f"range_count = {count:g} is not a count of inputs")
    inputs = numbered(values, RANGE, "range")
    if len(inputs) != count:
        raise PostError(f"{len(inputs)} range inputs printed, range_count = {int(count)}")
    for number, value in enumerate(inputs, start=1):
        if value == 0:
            raise PostError(f"range_{number} = 0 has no sign, so no end code")
    return inputs


def range_code_errors(inputs, codes):
    """Count of conversions whose code is not 0 below zero input and 1023 above it"""
    if len(codes) != len(inputs):
        raise PostError(f"{len(codes)} codes against {len(inputs)} range inputs")
    return sum(code != (FULL_CODE if value > 0 else 0) for value, code in zip(inputs, codes))


def read_warmup(values):
    warmup = required(values, "warmup")
    if warmup < 0 or warmup != int(warmup):
        raise PostError(f"warmup = {warmup:g} is not a count of conversions")
    return int(warmup)


# Conversion lengths against the ramp select

def read_select(values, name="ramp_select"):
    select = required(values, name)
    if select not in CLOCKS:
        raise PostError(f"{name} = {select:g} is not a ramp select of 0 to 3")
    return int(select)


def read_changes(values):
    """Select changes that a deck drives on the pins, as (time in us, select)"""
    times = numbered(values, CHANGE, "change")
    return [(time * 1e6, read_select(values, f"change_{number}_rsel"))
            for number, time in enumerate(times, start=1)]


def conversion_selects(start, changes, count):
    """Select that sets the length of each conversion from reset

    A change made in clock j of an N-clock conversion applies from the next
    conversion if j <= N - 4, and one conversion later otherwise. Conversion 0
    runs the 4-bit ramp out of reset, and start applies from conversion 1.
    """
    if start not in CLOCKS:
        raise PostError(f"select {start} is not a ramp select of 0 to 3")
    changes = sorted(changes)
    for time, select in changes:
        if select not in CLOCKS:
            raise PostError(f"select {select} is not a ramp select of 0 to 3")
        if not math.isfinite(time):
            raise PostError("a select change has no finite time")
        if abs(time - round(time / CLOCK_US) * CLOCK_US) < CHANGE_GUARD_US:
            raise PostError(f"the select change at {time:.3f} us is too near a rising clk edge to fall in one clock")

    applied = [(1, start)]
    selects = []
    begin = FIRST_DONE_US - RESET_CLOCKS * CLOCK_US
    for index in range(count):
        select = 0 if index == 0 else [value for first, value in applied if first <= index][-1]
        clocks = CLOCKS[select]
        end = begin + clocks * CLOCK_US
        inside = [(time, value) for time, value in changes if (index == 0 or time >= begin) and time < end]
        if len(inside) > 1:
            raise PostError(f"{len(inside)} select changes in conversion {index}, where the rule takes one")
        for time, value in inside:
            clock = max(0, math.floor((time - begin) / CLOCK_US))
            applied.append((index + 1 if clock <= clocks - SELECT_LATENCY else index + 2, value))
        selects.append(select)
        begin = end
    return selects


def conversion_clocks(rises):
    """Clock count of each conversion from reset, from the times of done's rising edges in s"""
    edges = []
    for rise in rises:
        time = rise * 1e6
        edge = round(time / CLOCK_US)
        if abs(time - edge * CLOCK_US) > DONE_SLACK_US:
            raise PostError(f"done rose at {time:.3f} us, away from every rising clk edge")
        edges.append(edge)
    first = round(FIRST_DONE_US / CLOCK_US) - RESET_CLOCKS
    return [later - earlier for earlier, later in zip([first] + edges, edges)]


def listed(numbers):
    return ", ".join(str(number) for number in numbers)


def check_spacing(rises, select):
    """Clock counts of the conversions, refused unless every one has the length of its mode"""
    measured = conversion_clocks(rises)
    expected = [CLOCKS[value] for value in conversion_selects(select, [], len(measured))]
    if measured != expected:
        raise PostError(f"done spacing does not follow rsel {select:02b}: conversions from reset took "
                        f"{listed(measured)} clocks, where the mode gives {listed(expected)}")
    return measured


def read_dvdd(values):
    dvdd = required(values, "dvdd")
    if dvdd <= 0:
        raise PostError(f"dvdd = {dvdd:g} is not positive")
    return dvdd


def measured_codes(folder, values):
    dvdd = read_dvdd(values)
    warmup = read_warmup(values)
    select = read_select(values)
    columns = adc_measure.read_wrdata(folder / "codes.txt")
    clocks = check_spacing(adc_measure.done_rises(columns, dvdd), select)
    codes = adc_measure.decode_codes(columns, dvdd)
    print(f"decoded {len(codes)} conversions at rsel {select:02b}, {warmup} of them warm-up; "
          f"clocks from reset: {listed(clocks)}", file=sys.stderr)
    return [int(code) for code in codes[warmup:]]


def take(codes, count):
    if len(codes) != count:
        raise PostError(f"{len(codes)} conversions after the warm-up, {count} inputs")
    return codes[:count]


# Power window

def power_figures(folder, values):
    """Refuse an averaging window that does not hold three whole conversions of the mode"""
    dvdd = read_dvdd(values)
    select = read_select(values)
    start, stop = required(values, "window_from_us"), required(values, "window_to_us")
    clocks = check_spacing(adc_measure.done_rises(adc_measure.read_wrdata(folder / "done.txt"), dvdd), select)
    edges = [FIRST_DONE_US - RESET_CLOCKS * CLOCK_US]
    for count in clocks:
        edges.append(edges[-1] + count * CLOCK_US)

    # Find the window's ends among the done edges
    def edge_at(time, end):
        for index, edge in enumerate(edges[1:], start=1):
            if abs(edge - time) < 1e-3:
                return index
        raise PostError(f"the window's {end} at {time:g} us is not at a done edge "
                        f"({', '.join(f'{edge:g}' for edge in edges[1:])} us)")

    first, last = edge_at(start, "start"), edge_at(stop, "end")
    if last - first != POWER_CONVERSIONS:
        raise PostError(f"the window from {start:g} to {stop:g} us holds {last - first} conversions "
                        f"at rsel {select:02b}, not {POWER_CONVERSIONS}")
    print(f"power window from {start:g} to {stop:g} us: {POWER_CONVERSIONS} conversions of "
          f"{CLOCKS[select]} clocks at rsel {select:02b}", file=sys.stderr)
    return [("window_conversions", last - first), ("window_clocks", round(stop - start))]


# Select changes on the pins

def mode_change_figures(folder, values):
    """Each conversion's length against the rule and each code against the first code of its input"""
    dvdd = read_dvdd(values)
    start = read_select(values)
    changes = read_changes(values)
    if not changes:
        raise PostError("run.log has no line 'change_1 = number'")
    inputs = numbered(values, INPUT, "input", first=0)
    if len(inputs) < 2:
        raise PostError("run.log needs input_0, the quiet input, and at least one more conversion")
    lsb = required(values, "lsb_v")
    if not lsb > 0:
        raise PostError(f"lsb_v = {lsb:g} is not positive")

    # Check that the pins carried the printed selects
    for stage, select in enumerate([start] + [select for _, select in changes]):
        for pin, bit in ((1, select >> 1), (0, select & 1)):
            level = required(values, f"pin{pin}_read_{stage}")
            if abs(level - bit * dvdd) > 0.1 * dvdd:
                raise PostError(f"rsel{pin} reads {level:.3f} V after change {stage}, "
                                f"where rsel {select:02b} drives it to {bit * dvdd:.3f} V")

    columns = adc_measure.read_wrdata(folder / "codes.txt")
    clocks = conversion_clocks(adc_measure.done_rises(columns, dvdd))
    codes = [int(code) for code in adc_measure.decode_codes(columns, dvdd)]
    selects = conversion_selects(start, changes, len(inputs))
    expected = [CLOCKS[select] for select in selects]
    print(f"rsel {start:02b} from reset, then " +
          ", ".join(f"{select:02b} at {time:g} us" for time, select in changes), file=sys.stderr)
    print(f"clocks from reset: {listed(clocks)}; the rule gives {listed(expected)}", file=sys.stderr)
    if len(codes) < len(inputs):
        raise PostError(f"{len(codes)} whole conversions in the record, the deck converts {len(inputs)}")

    # Check lengths
    errors = []
    for index, (measured, rule) in enumerate(zip(clocks, expected)):
        if measured != rule:
            errors.append(f"conversion {index} took {measured} clocks, the rule gives {rule} (rsel {selects[index]:02b})")
    for index in range(len(inputs), len(clocks)):
        errors.append(f"conversion {index} ended after the last one that the deck converts")

    # Check each code against the first conversion of its input
    # The quiet input's first conversion is the one from reset, in the 4-bit ramp.
    quiet = codes[0]
    first = {}
    for index, (value, code) in enumerate(zip(inputs, codes)):
        reference, reference_code = first.setdefault(round(value / lsb * 1000), (index, code))
        if abs(code - reference_code) > REPEAT_CODES:
            errors.append(f"conversion {index} gave code {code}, {code - reference_code:+d} from conversion "
                          f"{reference} of the same input")
    for error in errors:
        print(f"mode change error: {error}", file=sys.stderr)

    # Take each shorter ramp's static error from its first four conversions
    results = [("conversion_errors", len(errors)), ("quiet_code", quiet)]
    for select in (1, 2):
        members = [index for index in range(1, len(inputs)) if selects[index] == select][:FUNCTION_INPUTS]
        chosen = [inputs[index] for index in members]
        if len(members) < FUNCTION_INPUTS or len(set(chosen)) < FUNCTION_INPUTS:
            raise PostError(f"rsel {select:02b} has {len(set(chosen))} different inputs in its first "
                            f"{FUNCTION_INPUTS} conversions, not {FUNCTION_INPUTS}")
        error, _, _ = adc_measure.static_error(chosen, lsb, [codes[index] for index in members])
        results.append((f"abs_err_lsb_rsel{select}", error))
    results += [(f"clocks_{index}", count) for index, count in enumerate(clocks[:len(inputs)])]
    results += [(f"code_{index}", code) for index, code in enumerate(codes[:len(inputs)])]
    return results


def figures(mode, folder):
    values = read_log(folder / "run.log")
    if mode == "power":
        return power_figures(folder, values)
    if mode == "mode_change":
        return mode_change_figures(folder, values)
    codes = measured_codes(folder, values)
    results = []

    if mode == "ripple":
        if len(codes) != 1 + RIPPLED:
            raise PostError(f"{len(codes)} conversions after the warm-up, ripple needs the quiet one and "
                            f"exactly {RIPPLED} rippled ones")
        spread, shift = adc_measure.ripple_figures(codes)
        results += [("spread_lsb", spread), ("shift_lsb", shift)]
        results += [(f"code_{index}", code) for index, code in enumerate(codes)]
        return results

    inputs = read_inputs(values)
    lsb = required(values, "lsb_v")
    ranges = read_range_inputs(values) if mode == "convert" else []
    codes = take(codes, len(inputs) + len(ranges))
    dc_codes, range_codes = codes[:len(inputs)], codes[len(inputs):]

    # Take the static error from the DC inputs alone
    error, offset, gain = adc_measure.static_error(inputs, lsb, dc_codes)
    results.append(("abs_err_lsb", error))
    if mode == "static":
        results += [("offset_lsb", offset), ("gain_err_pct", gain)]
    results += [(f"code_{index}", code) for index, code in enumerate(dc_codes, start=1)]
    if ranges:
        results.append(("range_code_errors", range_code_errors(ranges, range_codes)))
        results += [(f"range_code_{index}", code) for index, code in enumerate(range_codes, start=1)]
    return results


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: adc_post.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = arguments[0]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("adc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Compute every figure before printing any
    try:
        results = figures(mode, Path(folder))
    except (PostError, adc_measure.MeasurementError, OSError) as error:
        print(f"adc_post {mode}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        if not math.isfinite(value):
            print(f"adc_post {mode}: {name} is not finite", file=sys.stderr)
            return 1

    for name, value in results:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
