#!/usr/bin/env python3
"""C-DAC sizing"""

import math
import os
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_DIR = os.path.join(ROOT, "build", "size_cdac")

# kit MIM model (models_capacitors.spice, cap_mim_m3_1)
MIM_FF_PER_UM2 = 2.0
MIM_GROW_UM = 0.15
MIM_MISMATCH_PCT = 0.47
GRID_UM = 0.005

# array
TARGET_SIGMA_PCT = 0.17
MSB_UNITS = [32, 16, 8, 4, 2, 1]
LSB_UNITS = [8, 4, 2, 1]
PREAMP_INPUT_FF = 10.0

# wire estimates for one half
TOP_ROUTE_UM = 300.0
LSB_ROUTE_UM = 25.0
MET4_FF_PER_UM = 0.06
COUPLING_FF = 0.02
PLATE_FF = 0.45
BOTTOM_ROUTE_FF = 3.0


def snap_up(value):
    return math.ceil(value / GRID_UM - 1e-9) * GRID_UM


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def mim_ff(width, length):
    return MIM_FF_PER_UM2 * (width + MIM_GROW_UM) * (length + MIM_GROW_UM)


def mim_sigma_pct(width, length):
    return MIM_MISMATCH_PCT / math.sqrt((width + MIM_GROW_UM) * (length + MIM_GROW_UM))


def sampler_loads():
    """Off-state capacitance that the sampler adds to top_p and lsb_p, from an AC run at tt."""
    sampler = os.path.join(ROOT, "spice", "sampler.spice")
    if not os.path.exists(sampler):
        sys.exit(f"missing {sampler}")
    os.makedirs(RUN_DIR, exist_ok=True)
    frequency = 1e6
    deck = os.path.join(RUN_DIR, "sampler_load.sp")
    lines = ["sampler off-state load", f".lib {LIBRARY} tt", f".include {sampler}",
             "vdd avdd 0 1.8", "vsmp smp 0 0", "vsmpb smp_b 0 1.8",
             "vrp vrefp 0 1.2", "vrn vrefn 0 0", "vip vinp 0 0.6", "vin vinn 0 0.6",
             "vtop top_p 0 dc 0.6 ac 1", "vtopn top_n 0 0.6",
             "vlsb lsb_p 0 dc 0.6 ac 1", "vlsbn lsb_n 0 0.6",
             "xs vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd 0 sampler",
             ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
             f"let ctop = abs(imag(i(vtop))) / (2 * pi * {frequency}) * 1e15",
             f"let clsb = abs(imag(i(vlsb))) / (2 * pi * {frequency}) * 1e15",
             "print ctop clsb", "quit", ".endc", ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["timeout", "120", "ngspice", "-b", deck], cwd=RUN_DIR,
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("ctop", "clsb"):
            values[parts[0].strip()] = float(parts[1])
    if result.returncode != 0 or len(values) != 2:
        sys.exit("sampler load run failed:\n" + result.stdout + result.stderr)
    return values["ctop"], values["clsb"]


def cdac_sizes(verbose=True):
    say = print if verbose else (lambda *args, **kwargs: None)

    # size the unit for the matching target
    area = (MIM_MISMATCH_PCT / TARGET_SIGMA_PCT) ** 2
    unit_w = snap_up(math.sqrt(area) - MIM_GROW_UM)
    unit_ff = mim_ff(unit_w, unit_w)
    sigma = mim_sigma_pct(unit_w, unit_w)
    say(f"unit: sigma {MIM_MISMATCH_PCT}% / sqrt(A) <= {TARGET_SIGMA_PCT}% needs A >= {area:.2f} um2 "
        f"with {MIM_GROW_UM} um grown on each side")
    say(f"unit: W = L = {unit_w:.3f} um, C = {unit_ff:.2f} fF, sigma = {sigma:.4f}%")

    # measure the sampler's share of the parasitics
    say("measuring sampler off-state load at tt", flush=True)
    sampler_top_ff, sampler_lsb_ff = sampler_loads()
    say(f"sampler: {sampler_top_ff:.2f} fF on the top plate, {sampler_lsb_ff:.2f} fF on the LSB-side node")

    # add up the bridge-node parasitics
    lsb_wire_ff = LSB_ROUTE_UM * MET4_FF_PER_UM
    bridge_parasitic_ff = lsb_wire_ff + sampler_lsb_ff
    residual_ff = bridge_parasitic_ff - 15 * COUPLING_FF
    budget_ff = 0.16 * unit_ff
    say(f"bridge node: Cp = {lsb_wire_ff:.2f} wire + {sampler_lsb_ff:.2f} sampler = "
        f"{bridge_parasitic_ff:.2f} fF, Cc = {COUPLING_FF:.2f} fF")
    say(f"bridge node: |Cp - 15 Cc| = {abs(residual_ff):.2f} fF against 0.16 Cu = {budget_ff:.2f} fF "
        f"({'within' if abs(residual_ff) <= budget_ff else 'OVER'} budget)")
    if abs(residual_ff) > budget_ff:
        sys.exit("bridge-node parasitic over budget")

    # size the bridge so that (15 Cu + Cb + Cc + Cp) = 16 (Cb + Cc)
    bridge_target_ff = unit_ff + residual_ff / 15
    bridge_w = snap(bridge_target_ff / (MIM_FF_PER_UM2 * (unit_w + MIM_GROW_UM)) - MIM_GROW_UM)
    bridge_ff = mim_ff(bridge_w, unit_w)
    lsb_total_ff = 15 * unit_ff + bridge_ff + COUPLING_FF + bridge_parasitic_ff
    ratio = lsb_total_ff / (bridge_ff + COUPLING_FF)
    say(f"bridge: Cb = Cu + (Cp - 15 Cc) / 15 = {bridge_target_ff:.3f} fF, "
        f"drawn W = {bridge_w:.3f} um, L = {unit_w:.3f} um, C = {bridge_ff:.3f} fF")
    say(f"bridge: ratio (15 Cu + Cb + Cc + Cp) / (Cb + Cc) = {ratio:.4f} (ideal 16)")

    # check the top-plate parasitic share
    top_wire_ff = TOP_ROUTE_UM * MET4_FF_PER_UM
    array_ff = sum(MSB_UNITS) * unit_ff + 15 * unit_ff * (bridge_ff + COUPLING_FF) / lsb_total_ff
    top_parasitic_ff = top_wire_ff + PLATE_FF + sampler_top_ff + PREAMP_INPUT_FF
    share = top_parasitic_ff / array_ff
    say(f"top plate: {top_wire_ff:.1f} wire + {PLATE_FF:.2f} bridge plate + {sampler_top_ff:.2f} sampler "
        f"+ {PREAMP_INPUT_FF:.1f} preamp estimate = {top_parasitic_ff:.1f} fF")
    say(f"top plate: {100 * share:.2f}% of the {array_ff:.0f} fF array (limit 5%), "
        f"full scale {2.4 / (1 + share):.3f} Vppd")
    if share >= 0.05:
        sys.exit("top-plate parasitic over 5% of the array")

    # list the bottom-plate loads
    bottom_ff = {}
    for bit, units in zip(range(9, -1, -1), MSB_UNITS + LSB_UNITS):
        bottom_ff[bit] = units * PLATE_FF + BOTTOM_ROUTE_FF
    say("bottom plates: " + ", ".join(f"b{bit} {value:.2f} fF" for bit, value in bottom_ff.items()))

    return {
        "unit_w": unit_w, "unit_ff": unit_ff, "sigma_pct": sigma,
        "bridge_w": bridge_w, "bridge_ff": bridge_ff, "ratio": ratio,
        "bridge_parasitic_ff": bridge_parasitic_ff, "lsb_wire_ff": lsb_wire_ff,
        "sampler_lsb_ff": sampler_lsb_ff, "sampler_top_ff": sampler_top_ff,
        "coupling_ff": COUPLING_FF, "residual_ff": residual_ff, "budget_ff": budget_ff,
        "top_wire_ff": top_wire_ff, "top_parasitic_ff": top_parasitic_ff,
        "array_ff": array_ff, "share": share, "bottom_ff": bottom_ff,
        "msb_units": MSB_UNITS, "lsb_units": LSB_UNITS,
    }


def main():
    print("sizing the C-DAC", flush=True)
    cdac_sizes()
    print("C-DAC sizing done", flush=True)


if __name__ == "__main__":
    main()
