#!/usr/bin/env python3
"""Real-number model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

for folder in ("benches", "python", "sizing", "layout"):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / folder))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402
import command_bench  # noqa: E402
import comparator_offset  # noqa: E402
import model_measure  # noqa: E402
import size_cdac  # noqa: E402
from cdac_layout import read_sizes  # noqa: E402
from pwl_text import wrap  # noqa: E402
from sampler_bench import Wave  # noqa: E402

ROOT = command_bench.ROOT
CELLS = ("sampler", "cdac", "cdac_drv", "preamp", "latch")
MODEL_SOURCES = [ROOT / "model" / "model_bench.sv", ROOT / "model" / "adc_model.sv", ROOT / "rtl" / "adc_ctrl.sv"]

VREF = 1.2
LSB = 2 * VREF / 1024
RESET_CODE = 512
BOLTZMANN = 1.380649e-23

# Clocks a conversion of each ramp select, at 1 MHz
CLOCK_HZ = 1e6
SAMPLE_CLOCKS = 4
CONVERSION_CLOCKS = {0: 26, 1: 19, 2: 16, 3: 26}

# Sine record: a prime number of cycles in 4096 conversions, near 1 kHz at each rate
# 107 cycles give 1004.7 Hz at 38.46 kS/s, 79 give 1015.1 Hz at 52.63 kS/s and
# 67 give 1022.3 Hz at 62.5 kS/s.
SINE_COUNT = 4096
SINE_CYCLES = {26: 107, 19: 79, 16: 67}
NOISE_SEED = 1
SINE_SEED = 1

# The comparator_offset row's bound; every part within it converts the tone unclipped
OFFSET_BOUND_V = 25e-3
TONE_SHARE = 0.98

SEEDS = range(1, 41)
SEARCH_STEPS = 7

# Runs of the array deck: input, then the DAC codes that it holds a microsecond each
# Each bit's weight is read as a carry, the step from code c - 1 to c where that
# bit rises and every bit below it falls, with the input near both codes, so the
# top plates sit near the common mode. Read as a step from the reset code, as the
# cdac bench does, bit 9 swings the plates 1.15 V and the preamp's gate charge
# takes about 1 LSB off it.
SEGMENTS = [
    (0.0, [511, 512, 513, 514, 515, 516, 519, 520, 527, 528, 543, 544]),
    (-0.144, [447, 448]),
    (0.288, [639, 640]),
    (-0.576, [255, 256]),
    (-1.1, None),
    (1.1, None),
    (0.55, [746]),
]
CARRIES = {0: 513, 1: 514, 2: 516, 3: 520, 4: 528, 5: 544, 6: 448, 7: 640, 8: 256, 9: 512}

# The two ends hold for a whole conversion, past its last decision (21.5 us after the sample with the 4-bit ramp)
SAMPLE_TIME = 4.0
LONG_HOLD = 22.0

# Only `make sndr-noise` sets this, to run the SNDR at a forced comparator noise
FORCE_NOISE = "MODEL_FORCE_COMPARATOR_NOISE_MV"


class ModelBenchError(Exception):
    pass


def hold_time(clocks):
    """Hold of the two long segments in us, from the end of one sample phase to the start of the next"""
    return float(clocks - SAMPLE_CLOCKS)


# Block decks

def block_deck(path, header, netlist):
    """A project deck behind the corner's header and cells, without its own models and cells."""
    lines = path.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {command_bench.kit_cells()}"]
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            target = Path(words[1])
            if target.name == "sky130_fd_sc_hd.spice" or target.stem in CELLS:
                continue
            deck.append(f".include {(path.parent / target).resolve()}")
            continue
        if keyword == ".param" and words[1].lower().startswith("vdd="):
            continue
        deck.append(line)
    return "\n".join(deck) + "\n"


def run_block(folder, name, text):
    print(f"model: simulating {name}", file=sys.stderr, flush=True)
    output = command_bench.run_ngspice(folder / name, f"{name}.sp", text)
    return adc_post.parse_values(output)


def value(values, name):
    try:
        return adc_post.required(values, name)
    except adc_post.PostError as error:
        raise ModelBenchError(str(error)) from error


def block_offset_mv(folder, header, netlist):
    """Offset of the preamp, latch and buffer at this corner and sample, from the comparator offset deck"""
    search = command_bench.run_ngspice(folder, "offset.sp",
                                       comparator_offset.deck_text(header, netlist, command_bench.kit_cells()))
    return dict(comparator_offset.figures(search))["offset_mv"]


def code_of(vdiff):
    return int(min(max(math.floor(vdiff / LSB + RESET_CODE), 0), 1023))


def array_deck(header, netlist, long_hold=LONG_HOLD):
    """Sample each input, step the DAC through its codes and read the top plates"""
    vinp = Wave(0.6 + SEGMENTS[0][0] / 2)
    vinn = Wave(0.6 - SEGMENTS[0][0] / 2)
    smp = Wave(1)
    bits = [Wave(RESET_CODE >> bit & 1) for bit in range(10)]
    measures = []
    time = 0.0
    for index, (vdiff, codes) in enumerate(SEGMENTS, start=1):
        vinp.set(time + 0.01, round(0.6 + vdiff / 2, 6))
        vinn.set(time + 0.01, round(0.6 - vdiff / 2, 6))
        hold = time + SAMPLE_TIME
        smp.set(hold, 0)
        measures.append((f"injected_{index}", hold + 0.45))

        # step the DAC 20 ns after each clock edge, as the flops and buffers do
        # The top plates are read late in the high phase, before the latch fires.
        states = codes if codes else [code_of(vdiff)]
        for step, code in enumerate(states, start=1):
            for bit, wave in enumerate(bits):
                wave.set(hold + step + 0.02, code >> bit & 1)
            measures.append((f"residue_{index}_{code}", hold + step + 0.45))
        end = hold + len(states) + 1
        if not codes:
            end = hold + long_hold
            measures.append((f"late_{index}", end - 0.55))
        for bit, wave in enumerate(bits):
            wave.set(end + 0.02, RESET_CODE >> bit & 1)
        smp.set(end, 1)
        time = end

    high = lambda level: "{dvdd}" if level else "0"
    low = lambda level: "0" if level else "{dvdd}"
    plain = lambda level: f"{level:g}"
    sources = []
    for bit in range(9, -1, -1):
        sources += wrap(f"vdp{bit} dp{bit}_src 0", bits[bit].text(high))
        sources += wrap(f"vdn{bit} dn{bit}_src 0", bits[bit].text(low))
    buffers = []
    for side in "pn":
        for bit in range(9, -1, -1):
            buffers.append(f"rd{side}{bit} d{side}{bit}_src d{side}{bit}_in 1k")
            buffers.append(f"xbd{side}{bit} d{side}{bit}_in 0 0 dvdd dvdd d{side}{bit} sky130_fd_sc_hd__buf_1")
    ports_p = " ".join(f"bot_p{bit}" for bit in range(9, -1, -1))
    ports_n = " ".join(f"bot_n{bit}" for bit in range(9, -1, -1))
    codes_p = " ".join(f"dp{bit}" for bit in range(9, -1, -1))
    codes_n = " ".join(f"dn{bit}" for bit in range(9, -1, -1))
    control = [f"meas tran {name} find diff at={at:.4f}u" for name, at in measures]

    return "\n".join([
        "C-DAC carries and sampled top plates against input",
        f".include {header}",
        f".include {netlist}",
        f".include {command_bench.kit_cells()}",
        f".include {ROOT / 'spice' / 'cdac_route.spice'}",
        "",
        "* supplies and reference rails",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "vrefp vrefp 0 1.2",
        "vrefn vrefn 0 0",
        "",
        "* inputs through the harness's 100 ohm",
        *wrap("vinp vinp_src 0", vinp.text(plain)),
        *wrap("vinn vinn_src 0", vinn.text(plain)),
        "rinp vinp_src vinp 100",
        "rinn vinn_src vinn 100",
        "",
        "* sampling gate drive from one net, as in adc_top",
        *wrap("vsmp smp_src 0", smp.text(high)),
        "rsmp smp_src l_smp 1k",
        "xsmp l_smp 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2",
        "xsmpb l_smp 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__inv_2",
        "",
        "* latch clock through clkbuf_2, rising on whole microseconds as in the converter",
        "vclk clk_src 0 pulse(0 {dvdd} 0 1n 1n 499n 1u)",
        "rclk clk_src clk 50",
        "xclkc clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2",
        "",
        "* DAC codes through the code buffers",
        *sources,
        *buffers,
        "",
        "* blocks under test",
        "xs vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd 0 sampler",
        f"xdac top_p top_n lsb_p lsb_n {ports_p}",
        f"+ {ports_n} 0 cdac",
        "xroute top_p top_n 0 cdac_route",
        f"xdrv {codes_p} {codes_n}",
        f"+ {ports_p}",
        f"+ {ports_n} vrefp vrefn cdac_drv",
        "xpre top_p top_n pre_p pre_n vrefp smp avdd 0 preamp",
        "xlatch pre_p pre_n clkc q qb avdd 0 latch",
        "xcomp q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1",
        "",
        ".control",
        "set num_threads=1",
        "save v(top_p) v(top_n)",
        f"tran 2n {time:.2f}u 0 20n",
        "let diff = v(top_p) - v(top_n)",
        *control,
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def dac_volts(code, weights):
    """Differential DAC step from the reset code, weights in LSB"""
    return sum(((code >> bit & 1) - (RESET_CODE >> bit & 1)) * weights[bit] * LSB for bit in range(10))


def residues(values):
    """Top-plate difference at each held code of each segment"""
    found = {}
    for index, (vdiff, codes) in enumerate(SEGMENTS, start=1):
        for code in codes if codes else [code_of(vdiff)]:
            found[index, code] = value(values, f"residue_{index}_{code}")
    return found


def carry_weights(values):
    """Bit weights in LSB from the carries, lowest bit first

    The carry into code c, where bit i rises and every bit below it falls, is W_i
    less the sum of the weights below it.
    """
    held = residues(values)
    weights = []
    for bit in range(10):
        upper = CARRIES[bit]
        segment = next(index for (index, code) in held if code == upper and (index, upper - 1) in held)
        step = (held[segment, upper - 1] - held[segment, upper]) / LSB
        weights.append(step + sum(weights))
    if any(weight <= 0 for weight in weights):
        raise ModelBenchError(f"a carry gives a weight that is not positive: {weights}")
    return weights


def sampled_error_fit(values, weights):
    """Cubic of the held error against Vdiff, droop up to the last decision included"""
    held = residues(values)
    points, droops = [], []
    for index, (vdiff, codes) in enumerate(SEGMENTS, start=1):
        if codes:
            code = min(codes, key=lambda candidate: abs(vdiff - dac_volts(candidate, weights)))
            points.append((vdiff, held[index, code] - (vdiff - dac_volts(code, weights)), False))
        else:
            code = code_of(vdiff)
            late = value(values, f"late_{index}")
            points.append((vdiff, late - (vdiff - dac_volts(code, weights)), True))
            droops.append((vdiff, late - held[index, code]))

    # add the droop to the short holds, linear in Vdiff between the two long ones
    (low_input, low_droop), (high_input, high_droop) = sorted(droops)
    slope = (high_droop - low_droop) / (high_input - low_input)
    inputs = np.array([vdiff for vdiff, _, _ in points])
    totals = np.array([error if late else error + low_droop + slope * (vdiff - low_input)
                       for vdiff, error, late in points])
    order = np.argsort(inputs)
    coefficients = np.polyfit(inputs, totals, 3)[::-1]
    return coefficients, inputs[order], totals[order]


# Parameter file

def cdac_lines(path):
    """Lines of the cdac subcircuit in the bench's cells, extracted or schematic"""
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", "cdac"]:
                inside = True
            elif inside and fields and fields[0].lower() == ".ends":
                return lines
            elif inside:
                lines.append(fields)
    raise ModelBenchError(f"{path}: no complete cdac subcircuit")


def bridge_in(lines, side="p"):
    """Bridge capacitance, its relative sigma and the coupling beside it, in fF

    The bridge is every MIM between the LSB-side node and the top node, as drawn,
    and the coupling every other capacitor between the two.
    """
    ends = {f"lsb_{side}", f"top_{side}"}
    mims, coupling_ff = [], 0.0
    for fields in lines:
        if len(fields) < 4 or set(name.lower() for name in fields[1:3]) != ends:
            continue
        if fields[0][0].upper() == "X" and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise ModelBenchError(f"bridge MIM without W and L: {' '.join(fields)}")
            mims.append((float(sizes["w"]), float(sizes["l"])))
        elif fields[0][0].upper() == "C":
            coupling_ff += size_cdac.spice_value(fields[3]) * 1e15
    if not mims:
        raise ModelBenchError(f"no MIM between lsb_{side} and top_{side}")
    values = [size_cdac.mim_ff(*size) for size in mims]
    spreads = [value * size_cdac.mim_sigma_pct(*size) / 100 for value, size in zip(values, mims)]
    bridge_ff = sum(values)
    return bridge_ff, math.sqrt(sum(spread ** 2 for spread in spreads)) / bridge_ff, coupling_ff


def drawn_array(netlist):
    """Unit capacitance and sigma of the schematic, and the bridge as the bench simulates it"""
    unit, _, _ = read_sizes(str(ROOT / "spice" / "cdac.spice"))
    bridge_ff, bridge_sigma, coupling_ff = bridge_in(cdac_lines(netlist))
    return {"unit_ff": size_cdac.mim_ff(*unit), "unit_sigma": size_cdac.mim_sigma_pct(*unit) / 100,
            "bridge_ff": bridge_ff, "bridge_sigma": bridge_sigma, "coupling_ff": coupling_ff}


def array_parameters(weights, lsb_span, drawn):
    """Bridge node and top node from the measured weights

    The LSB group's span in bit-4 units is 15 (Cb + Cc) / C_L, which gives the
    bridge node's other capacitance, and bit 4 is worth 1024 Cu / C_T LSB.
    """
    unit_ff, bridge_ff, coupling_ff = drawn["unit_ff"], drawn["bridge_ff"], drawn["coupling_ff"]
    span_units = lsb_span / weights[4]
    share = span_units / 15
    lsb_node_ff = (bridge_ff + coupling_ff) / share - 15 * unit_ff - bridge_ff - coupling_ff
    top_total_ff = 1024 * unit_ff / weights[4]
    top_node_ff = top_total_ff - 63 * unit_ff - share * (15 * unit_ff + lsb_node_ff)
    if lsb_node_ff <= 0 or top_node_ff <= 0:
        raise ModelBenchError(f"measured weights give a bridge node of {lsb_node_ff:.2f} fF and a top node "
                              f"of {top_node_ff:.2f} fF besides the units; both must be positive")
    return dict(drawn, lsb_node_ff=lsb_node_ff, top_node_ff=top_node_ff,
                top_total_ff=top_total_ff, span_units=span_units)


def params_text(parameters):
    order = (["vref"] + [f"weight_b{bit}" for bit in range(9, -1, -1)]
             + ["unit_ff", "unit_sigma", "bridge_ff", "bridge_sigma", "lsb_node_ff", "coupling_ff",
                "top_node_ff", "sample_c0", "sample_c1", "sample_c2", "sample_c3", "ktc_noise_mv",
                "comparator_offset_mv", "comparator_noise_mv"])
    return "".join(f"{name} = {parameters[name]:.9g}\n" for name in order)


# Icarus runs

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelBenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return program


def run_model(program, params, out, arguments):
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}", f"+out={out}"] + arguments,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "model_bench: done" not in output:
        raise ModelBenchError(f"model run {' '.join(arguments)} failed: {output.strip()[-800:]}")
    return output


def check_clocks(output, clocks):
    """The model's conversions must take the clocks of the chosen ramp"""
    found = re.findall(r"^model_bench: conversion of (\d+) clocks$", output, re.M)
    if found != [str(clocks)]:
        raise ModelBenchError(f"the model reports conversions of {found or 'no'} clocks, the ramp select gives {clocks}")


def main():
    try:
        folder, header, netlist = command_bench.environment()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temperature):
            raise ModelBenchError("SIGNOFF_TEMP is not set")
        select = command_bench.ramp_select()
        clocks = CONVERSION_CLOCKS[select]
        sample_rate = CLOCK_HZ / clocks
        cycles = SINE_CYCLES[clocks]
        print(f"model: ramp select {select}, {clocks} clocks a conversion", file=sys.stderr, flush=True)

        # measure the bit weights and the held error against input on the array
        held = run_block(folder, "array", array_deck(header, netlist, hold_time(clocks)))
        weights = carry_weights(held)
        full_scale = sum(weights) * LSB
        array = array_parameters(weights, sum(weights[:4]), drawn_array(netlist))
        coefficients, inputs, totals = sampled_error_fit(held, weights)

        # measure comparator noise and offset
        preamp = run_block(folder, "preamp", block_deck(ROOT / "benches" / "preamp.sp", header, netlist))
        noise_mv = value(preamp, "comparator_noise_mv")
        print("model: searching the comparator offset", file=sys.stderr, flush=True)
        offset_mv = block_offset_mv(folder / "offset", header, netlist)

        # write the parameter files
        ktc_mv = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / (array["top_total_ff"] * 1e-15)) * 1e3
        forced = os.environ.get(FORCE_NOISE)
        if forced is not None:
            noise_mv = float(forced)
            print(f"model: comparator noise forced to {noise_mv:g} mV by {FORCE_NOISE}", file=sys.stderr)
        parameters = dict(array, vref=VREF, ktc_noise_mv=ktc_mv, comparator_offset_mv=offset_mv,
                          comparator_noise_mv=noise_mv)
        parameters.update({f"weight_b{bit}": weights[bit] for bit in range(10)})
        parameters.update({f"sample_c{power}": coefficients[power] for power in range(4)})
        noisy = folder / "model_params.txt"
        noisy.write_text(params_text(parameters))
        quiet = folder / "model_params_quiet.txt"
        quiet.write_text(params_text(dict(parameters, ktc_noise_mv=0.0, comparator_noise_mv=0.0)))

        # run the sine inside the full scale less twice the offset row's bound
        program = compile_model(folder / "model")
        noclip = full_scale - 2 * OFFSET_BOUND_V
        amplitude = TONE_SHARE * noclip
        print(f"model: sine of {amplitude:.4f} Vppd", file=sys.stderr, flush=True)
        sine_path = folder / "sine_codes.txt"
        output = run_model(program, noisy, sine_path,
                           ["+mode=sine", f"+sine_count={SINE_COUNT}", f"+sine_cycles={cycles}",
                            f"+sine_amplitude={amplitude / 2:.9f}", f"+model_seed={SINE_SEED}",
                            f"+model_noise_seed={NOISE_SEED}", f"+rsel={select}"])
        check_clocks(output, clocks)
        codes = model_measure.read_codes(sine_path, SINE_COUNT)
        sndr, signal_bin = adc_measure.sndr_db(codes)
        if signal_bin != cycles:
            raise ModelBenchError(f"the largest tone is in bin {signal_bin}, not {cycles}")
        power = model_measure.spectrum_dbfs(codes)
        with open(folder / "spectrum.csv", "w") as handle:
            handle.write("bin,frequency_hz,power_dbfs\n")
            for index, level in enumerate(power):
                handle.write(f"{index},{index * sample_rate / SINE_COUNT:.4f},{level:.3f}\n")

        # search the transitions of every seed
        seeds = {}
        worst_arrays = {}
        for seed in SEEDS:
            print(f"model: seed {seed}, transition search", file=sys.stderr, flush=True)
            path = folder / "transitions" / f"seed_{seed:02d}.txt"
            path.parent.mkdir(exist_ok=True)
            output = run_model(program, quiet, path, ["+mode=transitions", f"+search_steps={SEARCH_STEPS}",
                                                      f"+model_seed={seed}", f"+rsel={select}"])
            check_clocks(output, clocks)
            dnl, inl = model_measure.seed_linearity(model_measure.read_transitions(path))
            # The step into code 512 is code 511's width, and holds the MSB carry
            seeds[seed] = (model_measure.worst_signed(dnl), model_measure.worst_signed(inl),
                           model_measure.dnl_of_code(dnl, 511))
            worst_arrays[seed] = (dnl, inl)
        worst = model_measure.worst_seed({seed: figures[:2] for seed, figures in seeds.items()})
        with open(folder / "seeds.csv", "w") as handle:
            handle.write("seed,dnl_lsb,inl_lsb\n")
            for seed, (dnl_worst, inl_worst, _) in seeds.items():
                handle.write(f"{seed},{dnl_worst:.5f},{inl_worst:.5f}\n")
        dnl, inl = worst_arrays[worst]
        with open(folder / "linearity.csv", "w") as handle:
            handle.write("code,dnl_lsb,inl_lsb\n")
            for code in range(1, len(dnl) + 1):
                handle.write(f"{code},{dnl[code - 1]:.5f},{inl[code - 1]:.5f}\n")
    except (command_bench.BenchError, ModelBenchError, comparator_offset.OffsetError,
            adc_measure.MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    results = [("sndr_db", sndr), ("ramp_select", select), ("conversion_clocks", clocks),
               ("sample_rate_ksps", sample_rate / 1e3), ("tone_hz", cycles * sample_rate / SINE_COUNT),
               ("amplitude_vppd", amplitude), ("noclip_range_vppd", noclip),
               ("full_scale_vppd", full_scale),
               ("dnl_lsb", max(abs(figures[0]) for figures in seeds.values())),
               ("inl_lsb", max(abs(figures[1]) for figures in seeds.values())),
               ("worst_seed", worst)]
    results += [(f"dnl_seed_{seed:02d}", figures[0]) for seed, figures in seeds.items()]
    results += [(f"inl_seed_{seed:02d}", figures[1]) for seed, figures in seeds.items()]
    results += [(f"dnl512_seed_{seed:02d}", figures[2]) for seed, figures in seeds.items()]
    results += [("comparator_offset_mv", offset_mv), ("comparator_noise_mv", noise_mv),
                ("ktc_noise_mv", ktc_mv), ("unit_sigma_pct", 100 * array["unit_sigma"]),
                ("lsb_span_units", array["span_units"]), ("bridge_ff", array["bridge_ff"]),
                ("coupling_ff", array["coupling_ff"]), ("lsb_node_ff", array["lsb_node_ff"]),
                ("top_node_ff", array["top_node_ff"])]
    results += [(f"weight_b{bit}", weights[bit]) for bit in range(9, -1, -1)]
    results += [(f"sampled_error_lsb_{index}", total / LSB) for index, total in enumerate(totals, start=1)]
    results += [(f"sample_c{power}", coefficients[power]) for power in range(4)]
    return command_bench.print_figures("model", results)


if __name__ == "__main__":
    sys.exit(main())
