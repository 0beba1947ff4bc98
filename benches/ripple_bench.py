#!/usr/bin/env python3
"""Ripple bench with the input placed after the offset"""

import math
import sys
from pathlib import Path

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402
import command_bench  # noqa: E402
import converter_offset  # noqa: E402
import model_bench  # noqa: E402

CODES = 1024

# The placement takes the model's nominal LSB
LSB = model_bench.LSB

# Counts of the ramp and clocks of a conversion at each ramp select
RAMP_COUNTS = {0: 16, 1: 8, 2: 4, 3: 16}
CLOCKS = {0: 26, 1: 19, 2: 16, 3: 26}

# Control timing in microseconds
FIRST_LOAD_US = 29
SAMPLE_US = 4
INSTANT_TOLERANCE_US = 0.1
RIPPLED = 4

RIPPLE_DECK = command_bench.ROOT / "benches" / "ripple.sp"


class PlacementError(Exception):
    pass


class TimingError(Exception):
    pass


def place_input(offset, lsb, ramp_counts=16):
    """Ideal mid-ramp code above midscale and the input at its centre, moved by the offset

    offset is the input at which the converter's comparator flips. Near
    midscale the gain error moves the code by under half an LSB, so the offset
    is what moves it. The rest, midscale DNL and the sampler's injection, stays
    under half the ramp, so the ramp still stops mid-way. Returns (target code,
    input).
    """
    if ramp_counts not in RAMP_COUNTS.values():
        raise PlacementError(f"a ramp of {ramp_counts} counts is not one of the modes")
    if not lsb > 0:
        raise PlacementError(f"LSB {lsb:g} is not positive")
    if not math.isfinite(offset):
        raise PlacementError(f"offset {offset:g} is not finite")
    middle = ramp_counts // 2
    return CODES // 2 + middle, offset + (middle + 0.5) * lsb


def sampler_openings(values, select):
    """avdd in mV above its DC value where the sampler opens in each rippled conversion

    Each instant, read where smp falls, must lie at the end of the sample phase
    that the control's timing gives that conversion, so a miscounted edge fails.
    """
    lead = adc_post.read_warmup(values)
    results = []
    for number in range(1, RIPPLED + 1):
        instant = adc_post.required(values, f"sample_us_{number}")
        expected = FIRST_LOAD_US + CLOCKS[select] * (lead + number - 1) + SAMPLE_US
        if abs(instant - expected) > INSTANT_TOLERANCE_US:
            raise TimingError(f"rippled conversion {number} opens its sampler at {instant:.3f} us, "
                              f"not at {expected} us")
        results.append((f"avdd_sample_mv_{number}", adc_post.required(values, f"avdd_sample_mv_{number}")))
    return results


def main():
    try:
        folder, header, netlist = command_bench.environment()
        select = command_bench.ramp_select()
        counts = RAMP_COUNTS[select]

        # search the converter's offset in reset on the ripple deck's supplies
        offset = converter_offset.search_offset(folder / "offset", header, netlist, "ripple", logic="vdd")
        target, placed = place_input(offset, LSB, counts)
        print(f"ripple: ramp select {select}, offset {offset * 1e3:.3f} mV, input placed at "
              f"{placed * 1e3:.3f} mV for code {target}", file=sys.stderr, flush=True)

        # convert quietly and under ripple at the placed input
        rippled = folder / "ripple"
        command_bench.run_ngspice(rippled, "ripple.sp",
                                  command_bench.compose("Ripple at the placed input", RIPPLE_DECK, header, netlist,
                                                        {"rsel": select, "vd_placed": placed}))
        results = adc_post.figures("ripple", rippled)
        openings = sampler_openings(adc_post.read_log(rippled / "run.log"), select)
        print("ripple: avdd at the sampler's openings " + ", ".join(f"{value:+.1f}" for _, value in openings) + " mV",
              file=sys.stderr, flush=True)
    except (command_bench.BenchError, converter_offset.ConverterOffsetError, PlacementError, TimingError,
            adc_post.PostError, adc_measure.MeasurementError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    quiet = int(dict(results)["code_0"])
    results += [("converter_offset_mv", offset * 1e3), ("target_code", target), ("input_mv", placed * 1e3),
                ("quiet_count", quiet % counts)] + openings
    return command_bench.print_figures("ripple", results)


if __name__ == "__main__":
    sys.exit(main())
