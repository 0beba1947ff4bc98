#!/usr/bin/env python3
"""Static bench at the model's code centres"""

import argparse
import sys
from pathlib import Path

import numpy as np

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402
import command_bench  # noqa: E402
import converter_offset  # noqa: E402
import model_bench  # noqa: E402
import model_measure  # noqa: E402
from pwl_text import wrap  # noqa: E402

ROOT = command_bench.ROOT
STATIC_DECK = ROOT / "benches" / "static.sp"
CODES = [51, 183, 314, 446, 578, 709, 841, 972]

# Transition search on the converter
# Probes lie on a grid of quarter LSBs from the model's transition, and a
# transition is found once a probe below it and one above it are a grid step apart.
QUARTER_LSB = 0.25
SEARCH_DECKS = 6

# Within six decks the expanding steps resolve every transition nearer the model's than this, in LSB
FAR_LSB = 1.75

# Conversions of a whole-converter deck
# Conversion k samples from 3 + 26 k us and its code loads at 29 + 26 k us.
CONVERSION_US = 26
FIRST_CODE_US = 29


class StaticBenchError(Exception):
    pass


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


# Converter transitions next to the model's

def probe_body(inputs):
    """Whole conversions of the probes in rising order, with no warm-up conversion

    The sampler is on from time 0 in reset, so the first conversion samples like
    any other. At tt, input 1 converted first after reset and again after a
    warm-up conversion at the same input gave equal codes at both ends of its
    quarter-LSB bracket (52 at the model's transition, 51 a quarter LSB below).
    """
    if not inputs:
        raise StaticBenchError("a probe deck needs at least one input")
    points_p, points_n = [], []
    for index, value in enumerate(inputs):
        if index:
            switch = FIRST_CODE_US + CONVERSION_US * (index - 1)
            previous = inputs[index - 1]
            points_p += [f"{switch + 0.02:.2f}u {0.6 + previous / 2:.9f}", f"{switch + 0.03:.2f}u {0.6 + value / 2:.9f}"]
            points_n += [f"{switch + 0.02:.2f}u {0.6 - previous / 2:.9f}", f"{switch + 0.03:.2f}u {0.6 - value / 2:.9f}"]
        else:
            points_p.append(f"0 {0.6 + value / 2:.9f}")
            points_n.append(f"0 {0.6 - value / 2:.9f}")
    end = FIRST_CODE_US + CONVERSION_US * (len(inputs) - 1) + 1.5
    return "\n".join([
        ".param vlogic={dvdd}",
        "vavdd avdd_src 0 {vdd}",
        "vdvdd dvdd_src 0 {dvdd}",
        *wrap("vinp vinp_src 0", points_p),
        *wrap("vinn vinn_src 0", points_n),
        f".tran 5n {end:.2f}u 0 20n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "meas tran dvdd_v find v(dvdd) at=1u",
        'echo "dvdd = $&dvdd_v"',
        'echo "warmup = 0"',
        *[f'echo "input_{index} = {value:.9e}"' for index, value in enumerate(inputs, start=1)],
        "wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) "
        "v(dout1) v(dout0)",
        "quit",
        ".endc",
    ])


def is_above(code, model_code):
    """Whether a converter code lies above the transition from the model's code to the next"""
    if code != int(code) or not 0 <= code < model_measure.CODES:
        raise StaticBenchError(f"code {code} is not a 10-bit code")
    return code > model_code


def bracket(probes, model_code):
    """Highest probe below the transition and lowest probe above it, None where there is none"""
    below = [value for value, code in probes if not is_above(code, model_code)]
    above = [value for value, code in probes if is_above(code, model_code)]
    low = max(below) if below else None
    high = min(above) if above else None
    if low is not None and high is not None and low >= high:
        raise StaticBenchError(f"codes do not rise with the input around code {model_code}: "
                               f"at or below {model_code} at {low * 1e3:.4f} mV, above it at {high * 1e3:.4f} mV")
    return low, high


def next_probe(transition, low, high, step):
    """Next input to convert, or None once the bracket is one grid step wide

    The first probe is the model's transition. From there the search steps away
    by 1, 2, 4 and 8 grid steps until it passes the converter's transition, and
    then halves the bracket on the grid.
    """
    tolerance = 1e-6
    if not step > 0:
        raise StaticBenchError(f"grid step {step} is not positive")
    if low is not None and high is not None:
        if high - low <= step * (1 + tolerance):
            return None
        first = np.floor((low - transition) / step + tolerance) + 1
        last = np.ceil((high - transition) / step - tolerance) - 1
        if first > last:
            return (low + high) / 2
        # of two grid points equally near the middle, take the one nearer the model's transition
        middle = ((low + high) / 2 - transition) / step
        index = np.clip(np.sign(middle) * np.ceil(abs(middle) - 0.5), first, last)
        return transition + float(index) * step
    if high is None and (low is None or low < transition):
        return transition
    if low is None and high > transition:
        return transition
    if high is None:
        index = np.round((low - transition) / step)
        return transition + float(2 * index + 1) * step
    index = np.ceil((high - transition) / step - tolerance)
    return transition + float(2 * index - 1) * step


def search_transitions(transitions, model_codes, probes, convert, step, decks=SEARCH_DECKS):
    """Bracket the converter's transition next to each model transition

    probes holds each input's (input, code) pairs so far, and convert takes a
    list of rising inputs and returns their codes from one deck. Returns each
    input's (low, high) and the count of decks run.
    """
    if not len(transitions) == len(model_codes) == len(probes):
        raise StaticBenchError(f"{len(transitions)} transitions, {len(model_codes)} model codes and "
                               f"{len(probes)} probe lists")
    probes = [list(found) for found in probes]
    for deck in range(decks + 1):
        brackets = [bracket(found, code) for found, code in zip(probes, model_codes)]
        wanted = [(index, next_probe(transition, low, high, step))
                  for index, (transition, (low, high)) in enumerate(zip(transitions, brackets))]
        wanted = [(index, value) for index, value in wanted if value is not None]
        if not wanted or deck == decks:
            return brackets, deck
        values = [value for _, value in wanted]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise StaticBenchError("the probes of one deck do not rise")
        codes = convert(values)
        if len(codes) != len(values):
            raise StaticBenchError(f"{len(codes)} codes for {len(values)} probes")
        for (index, value), code in zip(wanted, codes):
            probes[index].append((value, code))


def transition_figures(transitions, brackets, lsb, step):
    """Largest endpoint-corrected difference in LSB, and each input's figures

    An input whose bracket is still wider than a grid step gives its distance
    from the model's transition as a bound, and the largest bound is the
    figure, because the line through the endpoints needs every transition.
    """
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size != len(brackets):
        raise StaticBenchError(f"{transitions.size} transitions against {len(brackets)} brackets")
    resolved = [low is not None and high is not None and high - low <= step * (1 + 1e-6) for low, high in brackets]
    if all(resolved):
        found = np.array([(low + high) / 2 for low, high in brackets])
        corrected = adc_measure.transition_differences(transitions, found, lsb)
        raw = (found - transitions) / lsb
        return adc_measure.worst_abs(corrected), {"diff_lsb": list(corrected), "raw_diff_lsb": list(raw),
                                                  "converter_transition_mv": list(found * 1e3)}
    bounds = []
    for transition, (low, high), done in zip(transitions, brackets, resolved):
        if done:
            continue
        below = -np.inf if low is None else low
        above = np.inf if high is None else high
        bound = max(below - transition, transition - above, 0.0) / lsb
        if bound < FAR_LSB * (1 - 1e-6):
            raise StaticBenchError(f"a transition left unresolved only {bound:.3f} LSB from the model's")
        bounds.append(bound)
    return max(bounds), {"bound_lsb": bounds}


def probe_codes(folder, count):
    """Codes of a probe deck, one for each input, through the post script's reader"""
    values = adc_post.read_log(folder / "run.log")
    return adc_post.take(adc_post.measured_codes(folder, values), count)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Static error at the model's code centres, then the converter's "
                                                 "transitions beside the model's")
    parser.add_argument("--no-agreement", action="store_true",
                        help="convert at the code centres only, without the transition search")
    options = parser.parse_args(arguments)

    try:
        folder, header, netlist = command_bench.environment()

        # measure the array and the converter's own offset
        held = model_bench.run_block(folder, "array", model_bench.array_deck(header, netlist))
        weights = model_bench.carry_weights(held)
        array = model_bench.array_parameters(weights, sum(weights[:4]), model_bench.drawn_array(netlist))
        coefficients, _, _ = model_bench.sampled_error_fit(held, weights)
        converter_mv = converter_offset.search_offset(folder / "offset", header, netlist, "static") * 1e3

        # measure the comparator block's offset for the agreement model
        # In a mismatch sample the block deck draws its devices apart from the
        # converter's, so its offset belongs to another part. Without the
        # search, the model therefore takes the converter's own offset, which
        # keeps the inputs at this converter's code centres, and the block is
        # not simulated.
        block_mv = None
        if not options.no_agreement:
            print("static: searching the comparator block's offset", file=sys.stderr, flush=True)
            block_mv = model_bench.block_offset_mv(folder / "block_offset", header, netlist)
        model_mv = converter_mv if options.no_agreement else block_mv

        # write the noise-free model of this corner and sample
        parameters = dict(array, vref=model_bench.VREF, unit_sigma=0.0, bridge_sigma=0.0, ktc_noise_mv=0.0,
                          comparator_offset_mv=model_mv, comparator_noise_mv=0.0)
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
        transitions = model_measure.read_transitions(transitions_path)
        inputs = code_centres(transitions)
        listing = folder / "model_inputs.txt"
        listing.write_text("".join(f"{value:.9e}\n" for value in inputs))
        model_path = folder / "model_codes.txt"
        model_bench.run_model(program, params, model_path, ["+mode=inputs", f"+inputs={listing}"])
        model_codes = [int(code) for code in model_measure.read_codes(model_path, len(inputs))]
        if model_codes != CODES:
            raise StaticBenchError(f"the model converts its own code centres to {model_codes}, not {CODES}")

        # convert them on the transistors
        print("static: converting the eight inputs on the transistors", file=sys.stderr, flush=True)
        convert = folder / "convert"
        command_bench.run_ngspice(convert, "static.sp",
                                  command_bench.compose("Whole ADC conversions at the model's code centres",
                                                        static_body(inputs), header, netlist, {}))
        results = adc_post.figures("static", convert)
        centre_codes = [int(value) for name, value in results if name.startswith("code_")]
        lsb = adc_post.required(adc_post.read_log(convert / "run.log"), "lsb_v")

        # bracket the converter's transition next to each of the model's
        if not options.no_agreement:
            model_levels = [transitions[code] for code in CODES]
            step = QUARTER_LSB * lsb

            runs = []

            def convert_probes(values):
                runs.append(values)
                deck = folder / f"search_{len(runs)}"
                print(f"static: transition search, deck {len(runs)} with {len(values)} conversions",
                      file=sys.stderr, flush=True)
                command_bench.run_ngspice(deck, "search.sp",
                                          command_bench.compose("Whole ADC conversions beside the model's transitions",
                                                                probe_body(values), header, netlist, {}))
                return probe_codes(deck, len(values))

            brackets, decks = search_transitions(model_levels, CODES,
                                                 [[(value, code)] for value, code in zip(inputs, centre_codes)],
                                                 convert_probes, step)
            agree, per_input = transition_figures(model_levels, brackets, lsb, step)
    except (command_bench.BenchError, model_bench.ModelBenchError, StaticBenchError,
            converter_offset.ConverterOffsetError, adc_post.PostError, adc_measure.MeasurementError, OSError,
            ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    results += [("converter_offset_mv", converter_mv), ("model_offset_mv", model_mv)]
    if not options.no_agreement:
        results += [("block_offset_mv", block_mv), ("agree_lsb", agree), ("search_decks", decks)]
        for name, values in per_input.items():
            results += [(f"{name}_{index}", value) for index, value in enumerate(values, start=1)]
        results += [(f"model_transition_mv_{index}", value * 1e3) for index, value in enumerate(model_levels, start=1)]
        for index, (low, high) in enumerate(brackets, start=1):
            if low is not None:
                results.append((f"below_mv_{index}", low * 1e3))
            if high is not None:
                results.append((f"above_mv_{index}", high * 1e3))
    results += [(f"model_code_{index}", code) for index, code in enumerate(model_codes, start=1)]
    results += [(f"input_mv_{index}", value * 1e3) for index, value in enumerate(inputs, start=1)]
    return command_bench.print_figures("static", results)


if __name__ == "__main__":
    sys.exit(main())
