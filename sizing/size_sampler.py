#!/usr/bin/env python3
"""Sampler sizing"""

import math
import os
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
RUN_DIR = os.path.abspath("build/size_sampler")
DIFFUSION_UM = 0.29

# array and timing
UNIT_FF = 15.35
ARRAY_FF = (63 + 15 / 16) * UNIT_FF
TOP_PARASITIC_FF = 40.0
TOP_FF = ARRAY_FF + TOP_PARASITIC_FF
LSB_NODE_FF = 16 * UNIT_FF
SOURCE_OHM = 1e3
SAMPLE_S = 4e-6
HOLD_S = 22e-6
LSB_V = 2 * 1.2 / 1024
START_ERROR_V = 1.2
SETTLE_MARGIN = 3.0
DROOP_MARGIN = 2.0

# candidate gates (nfet W, nfet L, pfet W), smallest first
PFET_L = 0.35
CANDIDATES = [(0.42, 0.42, 0.42), (0.42, 0.6, 0.42), (0.42, 0.84, 0.42), (0.42, 1.0, 0.42),
              (0.42, 1.0, 0.84), (0.84, 1.0, 0.84), (1.0, 1.0, 1.0)]
LSB_GATE = (0.42, 0.42, 0.42)

SS_COLD = ("ss", -20.0, 1.62)
FF_HOT = ("ff", 85.0, 1.98)


def junction(width):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def gate_lines(index, node_a, node_b, gate_n, gate_p, gate):
    nfet_w, nfet_l, pfet_w = gate
    return [
        f"XN{index} {node_a} {gate_n} {node_b} 0 sky130_fd_pr__nfet_01v8_lvt "
        f"W={nfet_w} L={nfet_l} nf=1 {junction(nfet_w)}",
        f"XP{index} {node_a} {gate_p} {node_b} vdd sky130_fd_pr__pfet_01v8_lvt "
        f"W={pfet_w} L={PFET_L} nf=1 {junction(pfet_w)}",
    ]


def run_deck(name, lines):
    os.makedirs(RUN_DIR, exist_ok=True)
    deck = os.path.join(RUN_DIR, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["timeout", "300", "ngspice", "-b", deck],
                            cwd=RUN_DIR, capture_output=True, text=True)
    with open(os.path.join(RUN_DIR, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {deck}; see {name}.log")
    return result.stdout


def read_table(path):
    with open(path) as handle:
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        sys.exit(f"empty sweep output {path}")
    return rows


def on_resistance(gates):
    section, temp, supply = SS_COLD
    step = 0.01
    lines = ["transmission gate on-resistance", f".lib {LIBRARY} {section}",
             f".temp {temp}", f"vdd vdd 0 {supply}", f"vgn gn 0 {supply}",
             "vgp gp 0 0", "vin in 0 0", f"ebump out 0 in 0 1", ]

    # give every candidate its own probe source so that one sweep serves all
    saves = []
    for index, gate in enumerate(gates):
        lines.append(f"vprobe{index} out p{index} {step}")
        lines += gate_lines(index, f"p{index}", "in", "gn", "gp", gate)
        saves.append(f"i(vprobe{index})")
    table = os.path.join(RUN_DIR, "ron.txt")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "dc vin 0 1.2 0.01", f"wrdata {table} " + " ".join(saves),
              "quit", ".endc", ".end"]
    run_deck("ron", lines)
    rows = read_table(table)
    worst = []
    for index in range(len(gates)):
        resistance = [(step / abs(row[1 + index]), row[0]) for row in rows]
        worst.append(max(resistance))
    return worst


def leakage(gates):
    section, temp, supply = FF_HOT
    lines = ["transmission gate leakage", f".lib {LIBRARY} {section}",
             f".temp {temp}", f"vdd vdd 0 {supply}", "vgn gn 0 0",
             f"vgp gp 0 {supply}", "vlow low 0 0", "vhigh high 0 1.2"]

    # hold the plate at midscale with the input at either rail
    prints = []
    for index, gate in enumerate(gates):
        lines.append(f"vplate{index}a plate{index}a 0 0.6")
        lines.append(f"vplate{index}b plate{index}b 0 0.6")
        lines += gate_lines(f"{index}a", f"plate{index}a", "low", "gn", "gp", gate)
        lines += gate_lines(f"{index}b", f"plate{index}b", "high", "gn", "gp", gate)
        prints += [f"i(vplate{index}a)", f"i(vplate{index}b)"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in prints]
    lines += ["quit", ".endc", ".end"]
    output = run_deck("leak", lines)
    values = {}
    for line in output.splitlines():
        if "=" in line and line.strip().startswith("i(vplate"):
            name, value = line.split("=")
            values[name.strip()] = abs(float(value))
    if len(values) != len(prints):
        sys.exit("leakage run printed too few currents")
    # a full-scale input puts one plate above its input and the other below, so both droops add
    return [values[f"i(vplate{i}a)"] + values[f"i(vplate{i}b)"] for i in range(len(gates))]


def main():
    print(f"top plate {TOP_FF:.0f} fF, LSB-side node {LSB_NODE_FF:.0f} fF", flush=True)

    # settling and droop targets
    side_error = LSB_V / 8
    taus = math.log(START_ERROR_V / side_error)
    resistance_limit = SAMPLE_S / taus / (TOP_FF * 1e-15) - SOURCE_OHM
    leak_limit = (LSB_V / 4) * TOP_FF * 1e-15 / HOLD_S
    print(f"settling needs {taus:.2f} time constants in {SAMPLE_S * 1e6:.0f} us, "
          f"so R_on <= {resistance_limit / 1e3:.0f} kohm, "
          f"design target {resistance_limit / SETTLE_MARGIN / 1e3:.0f} kohm at ss_cold", flush=True)
    print(f"droop of 0.25 LSB in {HOLD_S * 1e6:.0f} us allows {leak_limit * 1e12:.1f} pA for both sides, "
          f"design target {leak_limit / DROOP_MARGIN * 1e12:.1f} pA at ff_hot", flush=True)

    # sweep the candidates
    gates = CANDIDATES + [LSB_GATE]
    print("sweeping on-resistance at ss_cold", flush=True)
    worst_on = on_resistance(gates)
    print("sweeping off leakage at ff_hot", flush=True)
    worst_leak = leakage(gates)
    print(f"{'nfet W':>7} {'nfet L':>7} {'pfet W':>7} {'R_on max':>10} {'at vin':>7} {'leak':>8}")
    for (nfet_w, nfet_l, pfet_w), (resistance, vin), leak in zip(gates, worst_on, worst_leak):
        print(f"{nfet_w:7.2f} {nfet_l:7.2f} {pfet_w:7.2f} {resistance / 1e3:8.1f} k "
              f"{vin:7.2f} {leak * 1e12:6.1f} p")

    # pick the smallest gate that meets both with margin
    chosen = None
    for gate, (resistance, _), leak in zip(CANDIDATES, worst_on, worst_leak):
        if resistance <= resistance_limit / SETTLE_MARGIN and leak <= leak_limit / DROOP_MARGIN:
            chosen = gate
            break
    if chosen is None:
        sys.exit("no candidate meets settling and droop")
    lsb_on, lsb_vin = worst_on[-1]
    lsb_tau = lsb_on * LSB_NODE_FF * 1e-15
    print(f"top-plate gate: nfet_01v8_lvt W={chosen[0]} L={chosen[1]}, "
          f"pfet_01v8_lvt W={chosen[2]} L={PFET_L}")
    print(f"LSB-side gate: nfet_01v8_lvt W={LSB_GATE[0]} L={LSB_GATE[1]}, "
          f"pfet_01v8_lvt W={LSB_GATE[2]} L={PFET_L} "
          f"(tau {lsb_tau * 1e9:.0f} ns on {LSB_NODE_FF:.0f} fF)")
    print("sampler sizing done", flush=True)


if __name__ == "__main__":
    main()
