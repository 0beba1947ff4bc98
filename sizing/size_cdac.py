#!/usr/bin/env python3
"""C-DAC sizing"""

import argparse
import math
import os
import re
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

# top-plate wire, estimated until the level above is drawn (spice/cdac_route.spice)
TOP_ROUTE_UM = 40.0
MET4_FF_PER_UM = 0.06

# Largest output wiring of the drawn drivers, which abut the array (4.8 to 7.4 fF in
# Magic's capacitance extraction of build/gds/cdac_drv.gds)
BOTTOM_ROUTE_FF = 7.4

# Drawn array, P half, from Magic's capacitance extraction of build/gds/cdac.gds with the
# bridge below (the N half is its mirror image and extracts the same):
#   make layout && signoff extract signoff/cdac.toml cdac
#   python3 sizing/size_cdac.py --extracted build/extracted/cdac.spice
EXTRACTED = {
    "lsb_ff": 6.042,
    "coupling_ff": 0.398,
    "lsb_fringe_ff": 0.499,
    "bit4_fringe_ff": 0.498,
    "direct_ff": 0.129,
    "top_ff": 31.059,
    "bottom_ff": {9: 42.51, 8: 73.13, 7: 54.59, 6: 30.24, 5: 22.01, 4: 11.06,
                  3: 31.42, 2: 28.26, 1: 24.02, 0: 11.65},
}
EXTRACTED_KEYS = {
    "lsb_ff": "LSB-side node to avss, substrate and the MSB bottom plates (Cp)",
    "coupling_ff": "LSB-side node to the top node besides the bridge MIM (Cc)",
    "lsb_fringe_ff": "LSB unit, top to its own bottom plate besides the MIM, mean",
    "bit4_fringe_ff": "the bit-4 unit, top to its own bottom plate besides the MIM",
    "direct_ff": "LSB bottom plates straight to the top node",
    "top_ff": "top node to avss, substrate, the LSB bottom plates and the other half",
}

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


SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def spice_value(text):
    """A SPICE number such as 3.5e-16, 0.35f or 0.35fF, in farads."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fapn]?)f?", text.strip().lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def array_parasitics(path, side="p"):
    """Parasitic capacitances of one half of the extracted array, in fF.

    Every capacitor between two nets is read; MIM subcircuits are not parasitics.
    """
    pairs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: short capacitor line")
            key = frozenset(fields[1:3])
            pairs[key] = pairs.get(key, 0.0) + spice_value(fields[3]) * 1e15

    top, lsb = f"top_{side}", f"lsb_{side}"
    own_lsb = {f"bot_{side}{bit}" for bit in range(4)}
    if not any(lsb in key for key in pairs) or not any(top in key for key in pairs):
        raise ValueError(f"{path}: no capacitance on {lsb} or {top}")

    def between(first, second):
        return pairs.get(frozenset((first, second)), 0.0)

    def on(net, skip):
        return sum(value for key, value in pairs.items() if net in key and not key & skip and len(key) == 2)

    bottom_ff = {}
    for bit in range(10):
        net = f"bot_{side}{bit}"
        bottom_ff[bit] = on(net, {lsb if bit < 4 else top})
    return {
        "lsb_ff": on(lsb, own_lsb | {top}),
        "coupling_ff": between(lsb, top),
        "lsb_fringe_ff": sum(between(lsb, net) for net in own_lsb) / sum(LSB_UNITS),
        "bit4_fringe_ff": between(top, f"bot_{side}4") / MSB_UNITS[-1],
        "direct_ff": sum(between(top, net) for net in own_lsb),
        "top_ff": on(top, {lsb} | {f"bot_{side}{bit}" for bit in range(4, 10)}),
        "bottom_ff": bottom_ff,
    }


def bridge_for(unit_ff, cp_ff, cc_ff, lsb_fringe_ff=0.0, bit4_fringe_ff=0.0, direct_ff=0.0):
    """Bridge MIM that makes the LSB group worth 15/16 of the bit-4 unit at the top node.

    With no fringe and no direct coupling this is Cu + (Cp - 15 Cc) / 15.
    """
    lsb_unit = unit_ff + lsb_fringe_ff
    target = 15 / 16 * (unit_ff + bit4_fringe_ff) - direct_ff
    coupling_total = target * (15 * lsb_unit + cp_ff) / (15 * lsb_unit - target)
    return coupling_total - cc_ff


def lsb_span_units(unit_ff, bridge_ff, cp_ff, cc_ff, lsb_fringe_ff=0.0, bit4_fringe_ff=0.0, direct_ff=0.0):
    """Span of the LSB group at the top node in bit-4 units."""
    lsb = 15 * (unit_ff + lsb_fringe_ff)
    coupling = bridge_ff + cc_ff
    return (lsb * coupling / (lsb + coupling + cp_ff) + direct_ff) / (unit_ff + bit4_fringe_ff)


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

    # add up the bridge-node parasitics of the drawn array
    cp_ff = EXTRACTED["lsb_ff"] + sampler_lsb_ff
    cc_ff = EXTRACTED["coupling_ff"]
    residual_ff = cp_ff - 15 * cc_ff
    budget_ff = 0.16 * unit_ff
    say(f"bridge node: Cp = {EXTRACTED['lsb_ff']:.2f} extracted + {sampler_lsb_ff:.2f} sampler = "
        f"{cp_ff:.2f} fF, Cc = {cc_ff:.3f} fF")
    say(f"bridge node: |Cp - 15 Cc| = {abs(residual_ff):.2f} fF against 0.16 Cu = {budget_ff:.2f} fF "
        f"({'within' if abs(residual_ff) <= budget_ff else 'OVER'} budget)")
    if abs(residual_ff) > budget_ff:
        sys.exit("bridge-node parasitic over budget")

    # size the bridge against the extracted units and bit 4
    fringes = {key: EXTRACTED[key] for key in ("lsb_fringe_ff", "bit4_fringe_ff", "direct_ff")}
    plain_ff = bridge_for(unit_ff, cp_ff, cc_ff)
    bridge_target_ff = bridge_for(unit_ff, cp_ff, cc_ff, **fringes)
    bridge_w = snap(bridge_target_ff / (MIM_FF_PER_UM2 * (unit_w + MIM_GROW_UM)) - MIM_GROW_UM)
    bridge_ff = mim_ff(bridge_w, unit_w)
    lsb_unit_ff = unit_ff + EXTRACTED["lsb_fringe_ff"]
    lsb_total_ff = 15 * lsb_unit_ff + bridge_ff + cc_ff + cp_ff
    ratio = lsb_total_ff / (bridge_ff + cc_ff)
    span = lsb_span_units(unit_ff, bridge_ff, cp_ff, cc_ff, **fringes)
    say(f"bridge: Cu + (Cp - 15 Cc) / 15 = {plain_ff:.3f} fF for bare units")
    say(f"bridge: {bridge_target_ff:.3f} fF with the extracted fringe of {EXTRACTED['lsb_fringe_ff']:.3f} fF "
        f"an LSB unit, {EXTRACTED['bit4_fringe_ff']:.3f} fF on bit 4 and {EXTRACTED['direct_ff']:.3f} fF direct")
    say(f"bridge: drawn W = {bridge_w:.3f} um, L = {unit_w:.3f} um, C = {bridge_ff:.3f} fF, "
        f"ratio {ratio:.4f}, LSB span {span:.5f} bit-4 units (15/16 = 0.93750)")

    # check the top-plate parasitic share
    top_wire_ff = TOP_ROUTE_UM * MET4_FF_PER_UM
    array_ff = sum(MSB_UNITS) * unit_ff + span * unit_ff
    top_parasitic_ff = EXTRACTED["top_ff"] + top_wire_ff + sampler_top_ff + PREAMP_INPUT_FF
    share = top_parasitic_ff / array_ff
    say(f"top plate: {EXTRACTED['top_ff']:.1f} extracted + {top_wire_ff:.1f} wire + {sampler_top_ff:.2f} "
        f"sampler + {PREAMP_INPUT_FF:.1f} preamp estimate = {top_parasitic_ff:.1f} fF")
    say(f"top plate: {100 * share:.2f}% of the {array_ff:.0f} fF array (limit 5%), "
        f"full scale {2.4 / (1 + share):.3f} Vppd")
    if share >= 0.05:
        sys.exit("top-plate parasitic over 5% of the array")

    # list the bottom-plate loads
    bottom_ff = {bit: EXTRACTED["bottom_ff"][bit] + BOTTOM_ROUTE_FF for bit in range(9, -1, -1)}
    say("bottom plates: " + ", ".join(f"b{bit} {value:.2f} fF" for bit, value in bottom_ff.items()))

    return {
        "unit_w": unit_w, "unit_ff": unit_ff, "sigma_pct": sigma,
        "bridge_w": bridge_w, "bridge_ff": bridge_ff, "bridge_target_ff": bridge_target_ff,
        "plain_bridge_ff": plain_ff, "ratio": ratio, "span_units": span,
        "bridge_parasitic_ff": cp_ff, "sampler_lsb_ff": sampler_lsb_ff, "sampler_top_ff": sampler_top_ff,
        "coupling_ff": cc_ff, "residual_ff": residual_ff, "budget_ff": budget_ff,
        "top_wire_ff": top_wire_ff, "top_parasitic_ff": top_parasitic_ff,
        "array_ff": array_ff, "share": share, "bottom_ff": bottom_ff,
        "msb_units": MSB_UNITS, "lsb_units": LSB_UNITS,
    }


def print_extracted(path):
    """Print the figures of both halves in the form of EXTRACTED."""
    for side in ("p", "n"):
        print(f"reading the {side.upper()} half of {path}", flush=True)
        figures = array_parasitics(path, side)
        for key, about in EXTRACTED_KEYS.items():
            print(f"  {key:15s} {figures[key]:8.3f}  {about}")
        print("  bottom_ff       " + ", ".join(f"{bit}: {value:.2f}" for bit, value in
                                              sorted(figures["bottom_ff"].items(), reverse=True)))


def main():
    parser = argparse.ArgumentParser(description="size the C-DAC, or read an extracted array")
    parser.add_argument("--extracted", help="print the parasitics of an extracted array and stop")
    args = parser.parse_args()
    if args.extracted:
        if not os.path.exists(args.extracted):
            sys.exit(f"missing {args.extracted}")
        print_extracted(args.extracted)
        return
    print("sizing the C-DAC", flush=True)
    cdac_sizes()
    print("C-DAC sizing done", flush=True)


if __name__ == "__main__":
    main()
