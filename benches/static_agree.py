#!/usr/bin/env python3
"""Agreement search of the static bench"""

import argparse
import json
import shutil
import signal
import sys
from pathlib import Path

import numpy as np

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402
import command_bench  # noqa: E402
import comparator_offset  # noqa: E402
import model_bench  # noqa: E402
import model_measure  # noqa: E402
from pwl_text import wrap  # noqa: E402

SEED_FILE = "agree_seed.json"
FOLDER = "agree"
REASON_FILE = "reason.txt"

# Transition search on the converter
# Probes lie on a grid of quarter LSBs through the code-centre input, centred
# where the code-centre model puts the transition (grid_centres), and a
# transition is found once a probe below it and one above it are a grid step apart.
QUARTER_LSB = 0.25
SEARCH_DECKS = 6

# Within six decks the expanding steps resolve every transition nearer its grid's centre than this, in LSB
FAR_LSB = 1.75

# Conversions of a whole-converter deck in the 4-bit ramp
# Conversion k samples from 3 + 26 k us and its code loads at 29 + 26 k us.
CONVERSION_US = 26
FIRST_CODE_US = 29
RAMP_SELECT = 0


class AgreementError(Exception):
    pass


class Stopped(Exception):
    pass


# Errors whose messages are the project's own words, and so may stand in reason.txt
OWN_WORDS = (AgreementError, adc_measure.MeasurementError, adc_post.PostError)


def stop(signal_number, frame):
    """End the search at SIGTERM, from the static bench's time cap

    The exception passes up through subprocess.run, which kills the running
    ngspice or vvp before the search exits.
    """
    raise Stopped(f"stopped by signal {signal_number}")


# Converter transitions next to the model's

def probe_body(inputs):
    """Whole conversions of the probes in rising order, with no warm-up conversion

    The sampler is on from time 0 in reset, so the first conversion samples like
    any other. At tt, input 1 converted first after reset and again after a
    warm-up conversion at the same input gave equal codes at both ends of its
    quarter-LSB bracket (52 at the model's transition, 51 a quarter LSB below).
    """
    if not inputs:
        raise AgreementError("a probe deck needs at least one input")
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


def probe_deck(header, netlist, inputs):
    """A whole-converter deck of the probes, written for the 4-bit ramp whatever the run's rsel"""
    return command_bench.compose("Whole ADC conversions beside the model's transitions", probe_body(inputs),
                                 header, netlist, {"rsel": RAMP_SELECT})


def is_above(code, model_code):
    """Whether a converter code lies above the transition from the model's code to the next"""
    if code != int(code) or not 0 <= code < model_measure.CODES:
        raise AgreementError(f"code {code} is not a 10-bit code")
    return code > model_code


def bracket(probes, model_code):
    """Highest probe below the transition and lowest probe above it, None where there is none"""
    below = [value for value, code in probes if not is_above(code, model_code)]
    above = [value for value, code in probes if is_above(code, model_code)]
    low = max(below) if below else None
    high = min(above) if above else None
    if low is not None and high is not None and low >= high:
        raise AgreementError(
            f"codes do not rise with the input around code {model_code}: "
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
        raise AgreementError(f"grid step {step} is not positive")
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


def grid_centres(expected, seeds, step):
    """Centre of each input's search grid: the point nearest the expected transition on the grid through its seed

    The seeds are the code-centre conversions, at the centres of the codes of
    a model with the converter's own offset, and expected are that model's
    transitions above them, half a code width higher, where the converter's
    transition is expected. With the grid through the seed, the first probe
    two grid steps above it leaves a bracket of two steps or finds the
    converter's transition above it, so a converter that agrees with that model
    within -0.5 to +0.25 LSB is bracketed in two decks.
    """
    if len(expected) != len(seeds):
        raise AgreementError(f"{len(expected)} expected transitions against {len(seeds)} seeds")
    if not step > 0:
        raise AgreementError(f"grid step {step} is not positive")
    return [seed + float(np.round((level - seed) / step)) * step for level, seed in zip(expected, seeds)]


def search_transitions(centres, model_codes, probes, convert, step, decks=SEARCH_DECKS):
    """Bracket the converter's transition next to each model transition

    centres are the grids' centres, the model's transitions or the points of
    grid_centres, and model_codes the codes below them. probes holds each
    input's (input, code) pairs so far, and convert takes a list of rising
    inputs and returns their codes from one deck. Returns each input's
    (low, high) and the count of decks run.
    """
    if not len(centres) == len(model_codes) == len(probes):
        raise AgreementError(f"{len(centres)} grid centres, {len(model_codes)} model codes and "
                             f"{len(probes)} probe lists")
    probes = [list(found) for found in probes]
    for deck in range(decks + 1):
        brackets = [bracket(found, code) for found, code in zip(probes, model_codes)]
        wanted = [(index, next_probe(centre, low, high, step))
                  for index, (centre, (low, high)) in enumerate(zip(centres, brackets))]
        wanted = [(index, value) for index, value in wanted if value is not None]
        if not wanted or deck == decks:
            return brackets, deck
        values = [value for _, value in wanted]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise AgreementError("the probes of one deck do not rise")
        codes = convert(values)
        if len(codes) != len(values):
            raise AgreementError(f"{len(codes)} codes for {len(values)} probes")
        for (index, value), code in zip(wanted, codes):
            probes[index].append((value, code))


def transition_figures(transitions, brackets, lsb, step, centres=None):
    """Agreement figures from each input's bracket, as a list of (name, value)

    When every bracket is at most a grid step wide, agree_lsb bounds the largest
    endpoint-corrected difference between the converter's transitions and the
    model's: each difference is taken at the middles of the brackets, and the
    half-widths that reach it through the endpoint correction are added to it
    (half_lsb). The transition lies above the bracket's low probe and at or below
    its high one, so the true difference is within diff_lsb +- half_lsb.

    Otherwise there is no agree_lsb, because the line through the endpoints
    needs every transition. agree_raw_bound_lsb is then the largest distance
    from the model's transition to an unresolved bracket, which the converter's
    transition lies beyond (a raw difference, not endpoint-corrected), and each
    resolved input keeps its raw difference, and its corrected difference where
    both endpoints are resolved. centres are the search grids' centres, the
    model's transitions where not given: a bracket left unresolved nearer its
    centre than FAR_LSB means that the search went wrong.
    """
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size != len(brackets):
        raise AgreementError(f"{transitions.size} transitions against {len(brackets)} brackets")
    if not lsb > 0:
        raise AgreementError(f"LSB {lsb} is not positive")
    for number, (low, high) in enumerate(brackets, start=1):
        if low is not None and high is not None and low >= high:
            raise AgreementError(f"codes do not rise with the input at input {number}: at or below the model's "
                                 f"code at {low * 1e3:.4f} mV, above it at {high * 1e3:.4f} mV")
    resolved = [low is not None and high is not None and high - low <= step * (1 + 1e-6) for low, high in brackets]
    middles = np.array([(low + high) / 2 if done else np.nan for (low, high), done in zip(brackets, resolved)])
    halves = np.array([(high - low) / 2 if done else np.nan for (low, high), done in zip(brackets, resolved)])
    numbers = range(1, transitions.size + 1)
    centres = transitions if centres is None else np.asarray(centres, dtype=float)
    if centres.shape != transitions.shape:
        raise AgreementError(f"{centres.size} grid centres against {transitions.size} transitions")

    figures = []
    ends = [int(np.argmin(transitions)), int(np.argmax(transitions))]
    if all(resolved[end] for end in ends):
        # The corrected difference of an input needs only its own transition and the two ends'
        known = np.where(resolved, middles, transitions)
        corrected = adc_measure.transition_differences(transitions, known, lsb)
        spread = adc_measure.transition_difference_halves(transitions, np.where(resolved, halves, 0.0), lsb)
        if all(resolved):
            figures.append(("agree_lsb", float(np.max(np.abs(corrected) + spread))))
        figures += [(f"diff_lsb_{number}", float(corrected[index])) for index, number in enumerate(numbers)
                    if resolved[index]]
        figures += [(f"half_lsb_{number}", float(spread[index])) for index, number in enumerate(numbers)
                    if resolved[index]]

    bounds = {}
    for index, (transition, centre, (low, high), done) in enumerate(zip(transitions, centres, brackets, resolved)):
        if done:
            continue
        below = -np.inf if low is None else low
        above = np.inf if high is None else high
        if max(below - centre, centre - above, 0.0) / lsb < FAR_LSB * (1 - 1e-6):
            raise AgreementError(f"a transition left unresolved within {FAR_LSB} LSB of its grid's centre")
        bounds[index] = max(below - transition, transition - above, 0.0) / lsb
    if bounds:
        figures.append(("agree_raw_bound_lsb", max(bounds.values())))
        figures += [(f"raw_bound_lsb_{index + 1}", bound) for index, bound in bounds.items()]

    figures += [(f"raw_diff_lsb_{number}", float((middles[index] - transitions[index]) / lsb))
                for index, number in enumerate(numbers) if resolved[index]]
    figures += [(f"converter_transition_mv_{number}", float(middles[index] * 1e3))
                for index, number in enumerate(numbers) if resolved[index]]
    figures += [(f"model_transition_mv_{number}", float(transition * 1e3))
                for number, transition in zip(numbers, transitions)]
    for number, (low, high) in zip(numbers, brackets):
        if low is not None:
            figures.append((f"below_mv_{number}", low * 1e3))
        if high is not None:
            figures.append((f"above_mv_{number}", high * 1e3))
    return figures


def probe_codes(folder, count):
    """Codes of a probe deck, one for each input, through the post script's reader"""
    values = adc_post.read_log(folder / "run.log")
    return adc_post.take(adc_post.measured_codes(folder, values), count)


# The static run's hand-over

def write_seed(folder, header, netlist, lsb, model_codes, expected, inputs, codes, params):
    """Write what the search takes from the code-centre part into the static run's folder

    inputs lie at the centres of model_codes in the code-centre model, expected
    are that model's transitions above them, and codes are the converter's
    codes of the inputs.
    """
    seed = {"header": str(header), "netlist": str(netlist), "lsb_v": float(lsb),
            "model_codes": [int(code) for code in model_codes], "expected_v": [float(value) for value in expected],
            "inputs_v": [float(value) for value in inputs], "codes": [int(code) for code in codes],
            "model_params": str(params)}
    (Path(folder) / SEED_FILE).write_text(json.dumps(seed, indent=1) + "\n")


def read_seed(folder):
    path = Path(folder) / SEED_FILE
    if not path.is_file():
        raise AgreementError(f"{path}: no such file; run the static bench first")
    try:
        seed = json.loads(path.read_text())
        header, netlist, params = Path(seed["header"]), Path(seed["netlist"]), Path(seed["model_params"])
        lsb = float(seed["lsb_v"])
        model_codes = [int(code) for code in seed["model_codes"]]
        expected = [float(value) for value in seed["expected_v"]]
        inputs = [float(value) for value in seed["inputs_v"]]
        codes = [int(code) for code in seed["codes"]]
    except (ValueError, KeyError, TypeError) as error:
        raise AgreementError(f"{path}: not a seed of the search ({error})") from None
    if not len(model_codes) == len(expected) == len(inputs) == len(codes) >= 2:
        raise AgreementError(f"{path}: {len(model_codes)} model codes, {len(expected)} expected transitions, "
                             f"{len(inputs)} inputs and {len(codes)} codes")
    if any(later <= earlier for earlier, later in zip(model_codes, model_codes[1:])):
        raise AgreementError(f"{path}: the model codes do not rise")
    if not (np.isfinite(lsb) and lsb > 0):
        raise AgreementError(f"{path}: LSB {lsb} is not positive")
    return header, netlist, lsb, model_codes, expected, inputs, codes, params


def read_params(path):
    """The model's parameters as the static bench wrote them, name = value a line"""
    if not Path(path).is_file():
        raise AgreementError(f"{path}: no such parameter file")
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or value is None or not np.isfinite(value):
            raise AgreementError(f"{path}:{number}: {line.strip()!r} is not 'name = number'")
        parameters[name.strip()] = value
    return parameters


def write_reason(folder, step, error):
    """One line on what failed, in the project's words only"""
    words = f": {error}" if isinstance(error, OWN_WORDS) else ""
    text = f"{step} failed ({type(error).__name__}){words}".replace("\n", " ")
    (Path(folder) / REASON_FILE).write_text(text + "\n")
    return text


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bracket the converter's transitions beside the model's at the "
                                                 "static bench's eight inputs, and print agree_lsb, or "
                                                 "agree_raw_bound_lsb where a transition stays unresolved. The "
                                                 "static bench starts it in a nominal run, and it also runs alone "
                                                 "on a finished run's folder. On a failure it exits 1 and writes "
                                                 "the failed step into agree/reason.txt.")
    parser.add_argument("run", type=Path, help="the static run's folder, which holds agree_seed.json")
    parser.add_argument("--decks", type=int, default=SEARCH_DECKS, help="most decks of the transition search")
    options = parser.parse_args(arguments)
    if options.decks < 0:
        parser.error("--decks must be 0 or more")
    signal.signal(signal.SIGTERM, stop)

    work = options.run / FOLDER
    step_name = "reading the seed"
    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        header, netlist, lsb, model_codes, expected, inputs, codes, params = read_seed(options.run)

        # measure the comparator block's offset for the model
        # The converter's own offset placed the code-centre inputs. The
        # agreement row judges the model built from block simulations, as
        # the model bench builds it, so its offset is the comparator block's.
        step_name = "the comparator block's offset"
        print("static_agree: searching the comparator block's offset", file=sys.stderr, flush=True)
        block_mv = model_bench.block_offset_mv(work / "block_offset", header, netlist)

        # find the transitions of the noise-free model with that offset
        step_name = "the model's transitions"
        parameters = dict(read_params(params), comparator_offset_mv=block_mv)
        own_params = work / "model_params.txt"
        own_params.write_text(model_bench.params_text(parameters))
        program = model_bench.compile_model(work / "model")
        print("static_agree: searching the model's transitions", file=sys.stderr, flush=True)
        transitions_path = work / "model_transitions.txt"
        model_bench.run_model(program, own_params, transitions_path,
                              ["+mode=transitions", f"+search_steps={model_bench.SEARCH_STEPS + 3}"])
        transitions = model_measure.read_transitions(transitions_path)
        model_levels = [transitions[code] for code in model_codes]

        # bracket the converter's transition next to each of the model's
        # The code-centre conversions are probes already, so they seed the brackets.
        runs = []

        def convert_probes(values):
            nonlocal step_name
            runs.append(values)
            step_name = f"probe deck {len(runs)}"
            deck = work / f"search_{len(runs)}"
            print(f"static_agree: transition search, deck {len(runs)} with {len(values)} conversions",
                  file=sys.stderr, flush=True)
            command_bench.run_ngspice(deck, "search.sp", probe_deck(header, netlist, values))
            return probe_codes(deck, len(values))

        step_name = "the transition search"
        step = QUARTER_LSB * lsb
        centres = grid_centres(expected, inputs, step)
        brackets, decks = search_transitions(centres, model_codes,
                                             [[(value, code)] for value, code in zip(inputs, codes)],
                                             convert_probes, step, options.decks)
        step_name = "the agreement figures"
        figures = transition_figures(model_levels, brackets, lsb, step, centres)
    except (command_bench.BenchError, model_bench.ModelBenchError, AgreementError,
            comparator_offset.OffsetError, adc_post.PostError, adc_measure.MeasurementError, OSError,
            ValueError, Stopped) as error:
        print(f"static_agree: {step_name}: {error}", file=sys.stderr)
        try:
            write_reason(work, step_name, error)
        except OSError:
            pass
        return 1

    results = [("block_offset_mv", block_mv), ("search_decks", decks)] + figures
    if command_bench.print_figures("static_agree", results):
        write_reason(work, "the agreement figures", AgreementError("a figure is not finite"))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
