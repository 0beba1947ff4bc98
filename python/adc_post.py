#!/usr/bin/env python3
"""Bench post-processing"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure  # noqa: E402

MODES = ("convert", "static", "ripple")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INPUT = re.compile(r"^input_(\d+)$")
RANGE = re.compile(r"^range_(\d+)$")
FULL_CODE = 1023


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


def numbered(values, pattern, prefix):
    numbers = sorted(int(pattern.match(name).group(1)) for name in values if pattern.match(name))
    if numbers != list(range(1, len(numbers) + 1)):
        raise PostError(f"{prefix} lines are not numbered 1 to {len(numbers)}: {numbers}")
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


def measured_codes(folder, values):
    dvdd = required(values, "dvdd")
    if dvdd <= 0:
        raise PostError(f"dvdd = {dvdd:g} is not positive")
    warmup = read_warmup(values)
    codes = adc_measure.decode_codes(adc_measure.read_wrdata(folder / "codes.txt"), dvdd)
    print(f"decoded {len(codes)} conversions, {warmup} of them warm-up", file=sys.stderr)
    return [int(code) for code in codes[warmup:]]


def take(codes, count):
    if len(codes) < count:
        raise PostError(f"{len(codes)} conversions after the warm-up, {count} inputs")
    return codes[:count]


def figures(mode, folder):
    values = read_log(folder / "run.log")
    codes = measured_codes(folder, values)
    results = []

    if mode == "ripple":
        if len(codes) < 2:
            raise PostError(f"{len(codes)} conversions after the warm-up, ripple needs the quiet one and more")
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
