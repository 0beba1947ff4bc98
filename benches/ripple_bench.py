#!/usr/bin/env python3
"""Ripple bench with the input placed after the offset"""

import sys
from pathlib import Path

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402
import command_bench  # noqa: E402

CODES = 1024

# Counts of the ramp at each ramp select
RAMP_COUNTS = {0: 16, 1: 8, 2: 4, 3: 16}

FIND_DECK = command_bench.ROOT / "benches" / "ripple_find.sp"
RIPPLE_DECK = command_bench.ROOT / "benches" / "ripple.sp"
TOP = command_bench.ROOT / "spice" / "adc_top.spice"
HARNESS = command_bench.ROOT / "benches" / "harness.spice"


class PlacementError(Exception):
    pass


def place_input(input_low, lsb, code_low, code_high, ramp_counts=16):
    """Input at the centre of the nearest code whose ramp count is at mid-ramp

    code_low is the code at input_low and code_high the code half an LSB
    above it. Equal codes put the centre a quarter LSB above input_low; a code
    one higher puts the edge between them, so the centre of the higher code is
    three quarters of an LSB above input_low. The shift to the target code
    uses the nominal LSB, so a 3.6% gain error adds at most 0.3 LSB.
    Returns (target code, input).
    """
    if ramp_counts not in RAMP_COUNTS.values():
        raise PlacementError(f"a ramp of {ramp_counts} counts is not one of the modes")
    if not lsb > 0:
        raise PlacementError(f"LSB {lsb:g} is not positive")
    for code in (code_low, code_high):
        if code != int(code) or not 0 <= code < CODES:
            raise PlacementError(f"code {code} is not a 10-bit code")
    if code_high == code_low:
        code, centre = code_low, input_low + 0.25 * lsb
    elif code_high == code_low + 1:
        code, centre = code_high, input_low + 0.75 * lsb
    else:
        raise PlacementError(f"codes {code_low} and {code_high} half an LSB apart: "
                             "the transfer does not rise by at most one code")

    middle = ramp_counts // 2
    word = round((code - middle) / ramp_counts)
    word = min(max(word, 0), CODES // ramp_counts - 1)
    target = ramp_counts * word + middle
    return int(target), centre + (target - code) * lsb


def compose(title, body_path, header, netlist, parameters, drop=()):
    """A deck of the bench's body behind the corner's header, cells and top level

    Lines of the harness that start with a name in drop are left out, so a body
    can replace a source. No device instance is added or moved, so a sample's
    mismatch draws are the same in every deck composed here. The ramp select
    comes from SIGNOFF_RSEL unless parameters name it.
    """
    parameters = {"rsel": command_bench.ramp_select()} | dict(parameters)
    command_bench.staged_control(TOP)
    top = TOP.read_text().replace("$ROOT", str(command_bench.ROOT))

    # Resolve the top level's own includes, because the deck runs in another folder
    top = "\n".join(f".include {TOP.parent / line.split()[1]}" if line.lower().startswith(".include ") else line
                    for line in top.splitlines())

    # Leave out the harness's defaults of the parameters given here
    # ngspice can lose track of a parameter that is defined twice.
    defaults = tuple(f".param{name.lower()}=" for name in parameters)
    harness = "\n".join(line for line in HARNESS.read_text().splitlines()
                        if not any(line.lower().startswith(name + " ") for name in drop)
                        and not line.lower().replace(" ", "").startswith(defaults))
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {command_bench.kit_cells()}",
             "* the decks of the project run with this tolerance",
             ".option reltol=1e-4",
             top,
             harness]
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    body = body_path.read_text().splitlines()[1:] if isinstance(body_path, Path) else body_path.splitlines()
    lines += [line for line in body if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def codes_of(folder):
    """Codes after the warm-up, through the post script's own reader"""
    values = adc_post.read_log(folder / "run.log")
    return adc_post.measured_codes(folder, values), values


def main():
    try:
        folder, header, netlist = command_bench.environment()
        select = command_bench.ramp_select()
        counts = RAMP_COUNTS[select]

        # find the code at the nominal input and half an LSB above it
        print(f"ripple: ramp select {select}, converting at the nominal input", file=sys.stderr, flush=True)
        find = folder / "find"
        command_bench.run_ngspice(find, "find.sp", compose("Ripple input search", FIND_DECK, header, netlist,
                                                           {"rsel": select}))
        codes, values = codes_of(find)
        if len(codes) < 2:
            raise PlacementError(f"{len(codes)} conversions after the warm-up, two needed")
        lsb = adc_post.required(values, "lsb_v")
        nominal = adc_post.required(values, "input_1")
        target, placed = place_input(nominal, lsb, codes[0], codes[1], counts)
        print(f"ripple: codes {codes[0]} and {codes[1]}, input placed at code {target}",
              file=sys.stderr, flush=True)

        # convert quietly and under ripple at the placed input
        rippled = folder / "ripple"
        command_bench.run_ngspice(rippled, "ripple.sp",
                                  compose("Ripple at the placed input", RIPPLE_DECK, header, netlist,
                                          {"rsel": select, "vd_placed": placed}))
        results = adc_post.figures("ripple", rippled)
    except (command_bench.BenchError, PlacementError, adc_post.PostError,
            adc_measure.MeasurementError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    quiet = int(dict(results)["code_0"])
    results += [("nominal_code", codes[0]), ("nominal_code_half", codes[1]), ("target_code", target),
                ("input_mv", placed * 1e3), ("quiet_count", quiet % counts)]
    return command_bench.print_figures("ripple", results)


if __name__ == "__main__":
    sys.exit(main())
