"""Comparator offset of the whole converter"""

import sys

import numpy as np

import adc_post
import command_bench
from pwl_text import wrap

# Offset search on the converter's own netlist, held in reset
# The clock runs at 5 MHz so each decision takes 200 ns, and the input steps
# at the start of each period while the sampler tracks it.
PERIOD_NS = 200
STEPS = 25
COARSE_SPAN = 0.096
SETTLE_PERIODS = 2

# The edges of the clock and the staircase set the time step, so a 5 ns cap
# costs half the time of a 1 ns one. Every staircase of a sign-off run (three
# corners and five samples) gave the same decisions at both.
MAX_STEP_NS = 5


class ConverterOffsetError(Exception):
    pass


def staircase(levels):
    """PWL points of a differential staircase, one level each period, around 0.6 V"""
    points_p, points_n = [], []
    for index, level in enumerate(levels):
        start = index * PERIOD_NS
        for time in ([0.0] if index == 0 else [start, start + 1.0]):
            value = levels[index - 1] if time == start and index else level
            points_p.append(f"{time:g}n {0.6 + value / 2:.7f}")
            points_n.append(f"{time:g}n {0.6 - value / 2:.7f}")
    return points_p, points_n


def offset_body(levels, logic="dvdd"):
    """Hold the converter in reset and read one latch decision a level

    logic names the parameter that feeds dvdd and the logic levels.
    """
    levels = [levels[0]] * SETTLE_PERIODS + list(levels)
    points_p, points_n = staircase(levels)
    measures = []
    for index in range(SETTLE_PERIODS, len(levels)):
        at = index * PERIOD_NS + PERIOD_NS - 10
        measures.append(f"meas tran comp_{index - SETTLE_PERIODS} find v(xdut.comp) at={at}n")
    end = len(levels) * PERIOD_NS
    return "\n".join([
        f".param vlogic={{{logic}}}",
        "vavdd avdd_src 0 {vdd}",
        f"vdvdd dvdd_src 0 {{{logic}}}",
        f"vclk clk_src 0 pulse(0 {{vlogic}} 0 2n 2n {PERIOD_NS // 2 - 2}n {PERIOD_NS}n)",
        "vrst rst_src 0 0",
        *wrap("vinp vinp_src 0", points_p),
        *wrap("vinn vinn_src 0", points_n),
        f".tran 1n {end}n 0 {MAX_STEP_NS}n",
        ".control",
        "set num_threads=1",
        "save v(xdut.comp) v(dvdd)",
        "run",
        "meas tran dvdd_v find v(dvdd) at=10n",
        *measures,
        "quit",
        ".endc",
    ])


def decisions(values, count):
    dvdd = adc_post.required(values, "dvdd_v")
    found = []
    for index in range(count):
        level = adc_post.required(values, f"comp_{index}")
        if 0.2 * dvdd < level < 0.8 * dvdd:
            raise ConverterOffsetError(f"decision {index} at {level:.3f} V is neither 0 nor 1")
        found.append(level >= 0.8 * dvdd)
    return found


def flip(levels, found):
    """The two neighbouring levels between which the decisions go from low to high"""
    if found[0] or not found[-1]:
        raise ConverterOffsetError(f"the decisions do not flip between {levels[0] * 1e3:.2f} and "
                                   f"{levels[-1] * 1e3:.2f} mV")
    first_high = found.index(True)
    if not all(found[first_high:]) or any(found[:first_high]):
        raise ConverterOffsetError("the decisions are not monotonic in the input")
    return levels[first_high - 1], levels[first_high]


def search_offset(folder, header, netlist, bench, logic="dvdd", select=None):
    """Input at which the converter's comparator flips, in two staircases

    bench names the bench in the progress lines, logic the parameter that
    feeds dvdd, and select the ramp select of the decks, the run's own
    (SIGNOFF_RSEL) where it is None.
    """
    parameters = {} if select is None else {"rsel": select}
    low, high = -COARSE_SPAN / 2, COARSE_SPAN / 2
    for name in ("coarse", "fine"):
        levels = list(np.linspace(low, high, STEPS))
        print(f"{bench}: offset search, {name} staircase {low * 1e3:.2f} to {high * 1e3:.2f} mV",
              file=sys.stderr, flush=True)
        output = command_bench.run_ngspice(folder / name, f"{name}.sp",
                                           command_bench.compose("Converter offset search in reset",
                                                                 offset_body(levels, logic),
                                                                 header, netlist, parameters,
                                                                 drop=("vclk", "vrst")))
        low, high = flip(levels, decisions(adc_post.parse_values(output), len(levels)))

        # widen the fine staircase by half a coarse step each way
        # Near its flip the latch can repeat its last decision, so the fine run
        # must start and end clear of it.
        margin = (high - low) / 2
        low, high = low - margin, high + margin
    return (low + high) / 2
