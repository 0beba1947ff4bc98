#!/usr/bin/env python3
"""Static bench at the model's code centres, with the agreement search"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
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
import static_agree  # noqa: E402

ROOT = command_bench.ROOT
STATIC_DECK = ROOT / "benches" / "static.sp"
AGREE = ROOT / "benches" / "static_agree.py"
CODES = [51, 183, 314, 446, 578, 709, 841, 972]

# The static deck is written for 26-clock conversions, whatever the run's rsel
RAMP_SELECT = 0

# Time cap of the agreement search, counted from the start of this bench
# The search is bounded by its count of decks. The cap only guards against a
# hung search: signoff voids every figure of a command that exits non-zero or
# outlasts its minutes (180), so the search is stopped well inside them and its
# failure costs agree_lsb alone. The clean-clone sign-off of commit bd65819,
# on 8 busy cores of a slower machine, took 21 minutes for the code-centre part
# and about 12 minutes a search deck, and a 45-minute cap stopped the search in
# its second deck at every corner.
SEARCH_END_MINUTES = 150

# After SIGTERM the search kills its running simulation and exits; it gets this long before SIGKILL
STOP_GRACE_S = 30
AGREE_LOG = "agree.log"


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


def centre_deck(header, netlist, inputs):
    """The whole-converter deck at the placed inputs, written for the 4-bit ramp whatever the run's rsel"""
    return command_bench.compose("Whole ADC conversions at the model's code centres", static_body(inputs),
                                 header, netlist, {"rsel": RAMP_SELECT})


def agreement(folder, seconds, taken=(), command=None):
    """Run the agreement search on this run's folder, stopped after seconds

    Returns (figures, None), figures as (name, value) with no name in taken, or
    (None, reason). The search's stderr goes to agree.log beside its folder,
    not to this bench's log, which signoff reads for simulator errors.
    """
    if command is None:
        command = [sys.executable, str(AGREE), str(folder)]
    log_path = Path(folder) / AGREE_LOG
    if not seconds > 0:
        return None, "no time was left for it"
    with open(log_path, "w") as log:
        child = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=log,
                                 text=True)
        try:
            output, _ = child.communicate(timeout=seconds)
        except subprocess.TimeoutExpired:
            child.terminate()
            try:
                child.communicate(timeout=STOP_GRACE_S)
            except subprocess.TimeoutExpired:
                child.kill()
                child.communicate()
            return None, f"it had not finished after {seconds:.0f} s, so it was stopped; its log is {log_path}"
    if child.returncode != 0:
        reason_path = Path(folder) / static_agree.FOLDER / static_agree.REASON_FILE
        reason = reason_path.read_text().strip() if reason_path.is_file() else "it wrote no reason"
        return None, f"it exited with {child.returncode}: {reason}; its log is {log_path}"
    figures = []
    for line in output.splitlines():
        if not line.strip():
            continue
        match = adc_post.LINE.match(line)
        if not match:
            return None, f"it printed a line that is not a figure: {line.strip()[:80]!r}"
        name, text = match.groups()
        value = float(text)
        if not math.isfinite(value):
            return None, f"it printed {name} that is not finite"
        figures.append((name, int(text) if re.fullmatch(r"[-+]?\d+", text) else value))
    names = [name for name, _ in figures]
    if len(set(names)) != len(names):
        return None, "it printed a figure twice"
    if set(names) & set(taken):
        return None, f"it printed {sorted(set(names) & set(taken))[0]}, a figure of the code-centre part"
    if "agree_lsb" not in names and "agree_raw_bound_lsb" not in names:
        return None, "it printed neither agree_lsb nor agree_raw_bound_lsb"
    return figures, None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Static error at the model's code centres, then, in a nominal "
                                                 "run, the converter's transitions beside the model's")
    parser.parse_args(arguments)
    started = time.monotonic()

    try:
        folder, header, netlist = command_bench.environment()
        seed = os.environ.get("SIGNOFF_SEED", "").strip()
        nominal = not seed

        # measure the array and the converter's own offset
        held = model_bench.run_block(folder, "array", model_bench.array_deck(header, netlist))
        weights = model_bench.carry_weights(held)
        array = model_bench.array_parameters(weights, sum(weights[:4]), model_bench.drawn_array(netlist))
        coefficients, _, _ = model_bench.sampled_error_fit(held, weights)
        converter_mv = converter_offset.search_offset(folder / "offset", header, netlist, "static",
                                                      select=RAMP_SELECT) * 1e3

        # write the noise-free model of this corner and part and sample
        # Its comparator offset is the converter's own, so the inputs lie at this
        # converter's code centres, in the nominal runs and the mismatch samples alike.
        parameters = dict(array, vref=model_bench.VREF, unit_sigma=0.0, bridge_sigma=0.0, ktc_noise_mv=0.0,
                          comparator_offset_mv=converter_mv, comparator_noise_mv=0.0)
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
        command_bench.run_ngspice(convert, "static.sp", centre_deck(header, netlist, inputs))
        results = adc_post.figures("static", convert)
        centre_codes = [int(value) for name, value in results if name.startswith("code_")]
        lsb = adc_post.required(adc_post.read_log(convert / "run.log"), "lsb_v")
        results += [("converter_offset_mv", converter_mv)]
        results += [(f"model_code_{index}", code) for index, code in enumerate(model_codes, start=1)]
        results += [(f"input_mv_{index}", value * 1e3) for index, value in enumerate(inputs, start=1)]
        if nominal:
            static_agree.write_seed(folder, header, netlist, lsb, CODES, [transitions[code] for code in CODES], inputs,
                                    centre_codes, params)
    except (command_bench.BenchError, model_bench.ModelBenchError, StaticBenchError,
            converter_offset.ConverterOffsetError, adc_post.PostError, adc_measure.MeasurementError, OSError,
            ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    # the static figures stand whatever the search does
    if command_bench.print_figures("static", results):
        return 1
    sys.stdout.flush()
    centre_s = time.monotonic() - started
    print(f"static: the code-centre part took {centre_s:.0f} s", file=sys.stderr, flush=True)
    if not nominal:
        print(f"static: mismatch sample {seed}, so no agreement search", file=sys.stderr, flush=True)
        return 0

    print("static: starting the agreement search", file=sys.stderr, flush=True)
    try:
        figures, reason = agreement(folder, SEARCH_END_MINUTES * 60 - centre_s, [name for name, _ in results])
    except OSError as error:
        figures, reason = None, f"it did not start: {error}"
    print(f"static: the agreement search took {time.monotonic() - started - centre_s:.0f} s", file=sys.stderr,
          flush=True)
    if figures is None:
        print(f"static: no agree_lsb, because the agreement search failed: {reason}", file=sys.stderr, flush=True)
        return 0
    if "agree_lsb" not in dict(figures):
        print("static: no agree_lsb, because a transition stayed unresolved; agree_raw_bound_lsb is a raw bound",
              file=sys.stderr, flush=True)
    return command_bench.print_figures("static", figures)


if __name__ == "__main__":
    sys.exit(main())
