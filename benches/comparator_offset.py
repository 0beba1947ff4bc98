#!/usr/bin/env python3
"""Comparator offset search"""

import sys
from pathlib import Path

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_post  # noqa: E402
import command_bench  # noqa: E402

BRACKET = 0.06
STEPS = 13
RESOLUTION = 0.05e-3

CIRCUIT = """Comparator offset search
.include {header}
.include {netlist}
.include {cells}

.param vtest=0

* Decisions within 0.2 mV of the flip moved with reltol 1e-4 and agreed within
* 0.02 mV from a 0.1 ns to a 0.02 ns step at 1e-5.
.option reltol=1e-5

* supplies and reference
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Vvrefp vrefp 0 1.2

* latch clock through the kit cell of the converter, high first so the latch starts in reset
* Two decisions at 200 ns a clock; the inputs are held, so the preamp has settled from the start.
Vclk clk_src 0 PULSE({{dvdd}} 0 100n 2n 2n 98n 200n)
Rclk clk_src clk_in 200
Xclkbuf clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_2
Cclk clk 0 5f $ estimated clock wire

* top plates behind the array's capacitance, held at the test input
Vp src_p 0 {{0.6 + vtest/2}}
Vn src_n 0 {{0.6 - vtest/2}}
Rp src_p top_p 5k
Rn src_n top_n 5k
XCp top_p 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCn top_n 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* preamp, latch and the buffer into the control
Xpre top_p top_n pre_p pre_n vrefp 0 avdd 0 preamp
Xlat pre_p pre_n clk q qb avdd 0 latch
Xqbuf q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1
Ccomp comp 0 5f $ estimated load of the register input
"""

# A 2 ns step let the latch decide wrongly at 60 mV, so the step is held to 0.1 ns.
DECIDE = """alterparam vtest=$probe_value
reset
tran 1n 400n 0 0.1n
meas tran comp_end find v(comp) at=390n
meas tran dvdd_end find v(dvdd) at=390n
let decided = comp_end gt dvdd_end / 2
echo "probe_{index} = $probe_value"
echo "decision_{index} = $&decided"
"""

PREAMP = """alterparam vtest={value}
reset
op
let out_{name} = v(pre_p) - v(pre_n)
echo "preamp_out_{name} = $&out_{name}"
"""


class OffsetError(Exception):
    pass


def control_text(bracket=BRACKET, steps=STEPS):
    """ngspice control block: preamp transfer at the operating point, then a bisection"""
    lines = [".control", "set num_threads=1", ""]

    # preamp output at zero and at +-1 mV
    lines.append("* preamp output at zero and at 1 mV either side")
    for name, value in (("zero", 0.0), ("plus", 1e-3), ("minus", -1e-3)):
        lines.append(PREAMP.format(name=name, value=f"{value:.6g}"))

    # check the bracket, then halve it
    # Search state is kept in variables, because each analysis makes a new plot.
    lines.append("* both ends of the bracket, then the bisection on the decision at the second clock")
    lines.append(f"set low = {-bracket:.6g}")
    lines.append(f"set high = {bracket:.6g}")
    lines.append("set probe_value = $low")
    lines.append(DECIDE.format(index=0))
    lines.append("set probe_value = $high")
    lines.append(DECIDE.format(index=1))
    for index in range(2, steps + 2):
        lines.append("let middle = ($low + $high) / 2")
        lines.append("set probe_value = $&middle")
        lines.append(DECIDE.format(index=index))
        lines.append("if decided")
        lines.append("  set high = $probe_value")
        lines.append("else")
        lines.append("  set low = $probe_value")
        lines.append("end")

    # repeat the zero point so a redrawn mismatch shows
    lines.append("* the same sample must give the same preamp output after every reset")
    lines.append(PREAMP.format(name="again", value="0"))
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, cells, bracket=BRACKET, steps=STEPS):
    return CIRCUIT.format(header=header, netlist=netlist, cells=cells) + "\n" + control_text(bracket, steps)


def single(values, name):
    try:
        return adc_post.required(values, name)
    except adc_post.PostError as error:
        raise OffsetError(str(error)) from error


def search_steps(values):
    """The (input, decision) pairs of the search, in the order that they ran"""
    steps = []
    index = 0
    while f"probe_{index}" in values:
        probe = single(values, f"probe_{index}")
        decision = single(values, f"decision_{index}")
        if decision not in (0.0, 1.0):
            raise OffsetError(f"decision_{index} = {decision:g} is not 0 or 1")
        steps.append((probe, int(decision)))
        index += 1
    if len(steps) < 3:
        raise OffsetError(f"the search has {len(steps)} steps, at least the bracket and one more needed")
    return steps


def offset_from_steps(steps, resolution=RESOLUTION):
    """Input at which the decision flips, from the probes of one search

    Every probe that decided high must lie above every probe that decided low,
    and the two closest must be within the resolution.
    """
    low_end, high_end = steps[0], steps[1]
    if low_end[1] != 0 or high_end[1] != 1:
        raise OffsetError(f"the bracket {low_end[0]*1e3:g} to {high_end[0]*1e3:g} mV does not hold the flip "
                          f"(decisions {low_end[1]} and {high_end[1]})")
    below = [probe for probe, decision in steps if decision == 0]
    above = [probe for probe, decision in steps if decision == 1]
    highest_low, lowest_high = max(below), min(above)
    if highest_low >= lowest_high:
        raise OffsetError(f"decisions are not monotonic: low at {highest_low*1e3:g} mV, "
                          f"high at {lowest_high*1e3:g} mV")
    if lowest_high - highest_low > resolution:
        raise OffsetError(f"the search ended {(lowest_high - highest_low)*1e3:g} mV wide")
    return (highest_low + lowest_high) / 2


def preamp_share(values):
    """Preamp's own input offset: the input that nulls its output, and its gain"""
    zero = single(values, "preamp_out_zero")
    again = single(values, "preamp_out_again")
    gain = (single(values, "preamp_out_plus") - single(values, "preamp_out_minus")) / 2e-3
    if abs(again - zero) > 1e-6:
        raise OffsetError(f"preamp output at zero input moved from {zero*1e3:g} to {again*1e3:g} mV "
                          f"within one sample")
    if gain <= 0:
        raise OffsetError(f"preamp gain {gain:g} is not positive")
    return -zero / gain, gain


def figures(text):
    values = adc_post.parse_values(text)
    offset = offset_from_steps(search_steps(values))
    preamp, gain = preamp_share(values)
    return [("offset_mv", offset * 1e3),
            ("preamp_mv", preamp * 1e3),
            ("latch_mv", (offset - preamp) * 1e3),
            ("preamp_gain", gain)]


def main():
    try:
        folder, header, netlist = command_bench.environment()
        deck = deck_text(header, netlist, command_bench.kit_cells())
        print(f"comparator_offset: searching {STEPS} steps in +-{BRACKET*1e3:g} mV", file=sys.stderr, flush=True)

        # run the search in one ngspice run, so the sample keeps its mismatch
        output = command_bench.run_ngspice(folder / "search", "offset.sp", deck)
        results = figures(output)
    except (command_bench.BenchError, OffsetError, OSError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
