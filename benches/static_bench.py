#!/usr/bin/env python3
"""Static bench at the model's code centres"""

import sys
from pathlib import Path

import numpy as np

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402
import command_bench  # noqa: E402
import model_bench  # noqa: E402
import model_measure  # noqa: E402
import ripple_bench  # noqa: E402
from pwl_text import wrap  # noqa: E402

ROOT = command_bench.ROOT
STATIC_DECK = ROOT / "benches" / "static.sp"
CODES = [51, 183, 314, 446, 578, 709, 841, 972]

# Offset search on the converter's own netlist, held in reset
# The clock runs at 5 MHz so each decision takes 200 ns, and the input steps
# at the start of each period while the sampler tracks it.
PERIOD_NS = 200
STEPS = 25
COARSE_SPAN = 0.096
SETTLE_PERIODS = 2


class StaticBenchError(Exception):
    pass


# Comparator offset in the converter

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


def offset_body(levels):
    """Hold the converter in reset and read one latch decision a level"""
    levels = [levels[0]] * SETTLE_PERIODS + list(levels)
    points_p, points_n = staircase(levels)
    measures = []
    for index in range(SETTLE_PERIODS, len(levels)):
        at = index * PERIOD_NS + PERIOD_NS - 10
        measures.append(f"meas tran comp_{index - SETTLE_PERIODS} find v(xdut.comp) at={at}n")
    end = len(levels) * PERIOD_NS
    return "\n".join([
        ".param vlogic={dvdd}",
        "vavdd avdd_src 0 {vdd}",
        "vdvdd dvdd_src 0 {dvdd}",
        f"vclk clk_src 0 pulse(0 {{vlogic}} 0 2n 2n {PERIOD_NS // 2 - 2}n {PERIOD_NS}n)",
        "vrst rst_src 0 0",
        *wrap("vinp vinp_src 0", points_p),
        *wrap("vinn vinn_src 0", points_n),
        f".tran 1n {end}n 0 1n",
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
            raise StaticBenchError(f"decision {index} at {level:.3f} V is neither 0 nor 1")
        found.append(level >= 0.8 * dvdd)
    return found


def flip(levels, found):
    """The two neighbouring levels between which the decisions go from low to high"""
    if found[0] or not found[-1]:
        raise StaticBenchError(f"the decisions do not flip between {levels[0] * 1e3:.2f} and "
                               f"{levels[-1] * 1e3:.2f} mV")
    first_high = found.index(True)
    if not all(found[first_high:]) or any(found[:first_high]):
        raise StaticBenchError("the decisions are not monotonic in the input")
    return levels[first_high - 1], levels[first_high]


def search_offset(folder, header, netlist):
    """Input at which the converter's comparator flips, in two staircases"""
    low, high = -COARSE_SPAN / 2, COARSE_SPAN / 2
    for name in ("coarse", "fine"):
        levels = list(np.linspace(low, high, STEPS))
        print(f"static: offset search, {name} staircase {low * 1e3:.2f} to {high * 1e3:.2f} mV",
              file=sys.stderr, flush=True)
        output = command_bench.run_ngspice(folder / name, f"{name}.sp",
                                           ripple_bench.compose("Converter offset search in reset", offset_body(levels),
                                                                header, netlist, {}, drop=("vclk", "vrst")))
        low, high = flip(levels, decisions(adc_post.parse_values(output), len(levels)))

        # widen the fine staircase by half a coarse step each way
        # Near its flip the latch can repeat its last decision, so the fine run
        # must start and end clear of it.
        margin = (high - low) / 2
        low, high = low - margin, high + margin
    return (low + high) / 2


# Inputs at the model's code centres

def code_centres(transitions, codes=CODES):
    """Centre of each code from the model's transitions, T_k and T_k+1"""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size != model_measure.CODES - 1:
        raise StaticBenchError(f"{transitions.size} transitions, expected {model_measure.CODES - 1}")
    centres = []
    for code in codes:
        if not 1 <= code <= transitions.size - 1:
            raise StaticBenchError(f"code {code} has no upper and lower transition")
        centres.append((transitions[code - 1] + transitions[code]) / 2)
    return centres


def agreement(transistor_codes, model_codes):
    """Largest code difference between the transistors and the model"""
    transistor_codes = np.asarray(transistor_codes)
    model_codes = np.asarray(model_codes)
    if transistor_codes.shape != model_codes.shape or transistor_codes.size == 0:
        raise StaticBenchError(f"{transistor_codes.size} transistor codes against {model_codes.size} model codes")
    return int(np.max(np.abs(transistor_codes - model_codes)))


def static_body(inputs):
    """The static deck's own stimulus with its inputs replaced by the placed ones"""
    lines = []
    for line in STATIC_DECK.read_text().splitlines()[1:]:
        lowered = line.lower()
        if lowered.startswith(".include") or lowered.startswith(".param vd"):
            continue
        lines.append(line)
    placed = [f".param vd{index}={value:.9e}" for index, value in enumerate(inputs, start=1)]
    return "\n".join(placed + lines)


def main():
    try:
        folder, header, netlist = command_bench.environment()

        # measure the array and the comparator's offset in this converter
        held = model_bench.run_block(folder, "array", model_bench.array_deck(header, netlist))
        weights = model_bench.carry_weights(held)
        array = model_bench.array_parameters(weights, sum(weights[:4]), model_bench.drawn_array(netlist))
        coefficients, _, _ = model_bench.sampled_error_fit(held, weights)
        offset = search_offset(folder / "offset", header, netlist)

        # write the noise-free model of this corner and sample
        parameters = dict(array, vref=model_bench.VREF, unit_sigma=0.0, bridge_sigma=0.0, ktc_noise_mv=0.0,
                          comparator_offset_mv=offset * 1e3, comparator_noise_mv=0.0)
        parameters.update({f"weight_b{bit}": weights[bit] for bit in range(10)})
        parameters.update({f"sample_c{power}": coefficients[power] for power in range(4)})
        params = folder / "model_params.txt"
        params.write_text(model_bench.params_text(parameters))

        # place the inputs at the model's code centres and convert them in the model
        program = model_bench.compile_model(folder / "model")
        print("static: searching the model's transitions", file=sys.stderr, flush=True)
        transitions_path = folder / "model_transitions.txt"
        model_bench.run_model(program, params, transitions_path,
                              ["+mode=transitions", f"+search_steps={model_bench.SEARCH_STEPS + 3}"])
        inputs = code_centres(model_measure.read_transitions(transitions_path))
        listing = folder / "model_inputs.txt"
        listing.write_text("".join(f"{value:.9e}\n" for value in inputs))
        model_path = folder / "model_codes.txt"
        model_bench.run_model(program, params, model_path, ["+mode=inputs", f"+inputs={listing}"])
        model_codes = model_measure.read_codes(model_path, len(inputs))

        # convert them on the transistors
        print("static: converting the eight inputs on the transistors", file=sys.stderr, flush=True)
        convert = folder / "convert"
        command_bench.run_ngspice(convert, "static.sp",
                                  ripple_bench.compose("Whole ADC conversions at the model's code centres",
                                                       static_body(inputs), header, netlist, {}))
        results = adc_post.figures("static", convert)
        transistor_codes = [value for name, value in results if name.startswith("code_")]
        agree = agreement(transistor_codes, model_codes)
    except (command_bench.BenchError, model_bench.ModelBenchError, StaticBenchError, adc_post.PostError,
            adc_measure.MeasurementError, OSError, ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    results += [("agree_lsb", agree), ("comparator_offset_mv", offset * 1e3)]
    results += [(f"model_code_{index}", int(code)) for index, code in enumerate(model_codes, start=1)]
    results += [(f"input_mv_{index}", value * 1e3) for index, value in enumerate(inputs, start=1)]
    return command_bench.print_figures("static", results)


if __name__ == "__main__":
    sys.exit(main())
