#!/usr/bin/env python3
"""C-DAC driver sizing"""

import csv
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402
from size_cdac import ROOT, cdac_sizes  # noqa: E402

TABLE_DIR = os.path.join(ROOT, "build", "gmid")
CORNER = "ss_cold"
DVDD_MIN = 1.62
VREFP = 1.2
LSB_V = 2 * VREFP / 1024
SETTLE_S = 50e-9
BUFFER_S = 10e-9
SETTLE_MARGIN = 2.0
RATE_HZ = 38.4e3
POWER_LIMIT_W = 0.5e-6

PFET = ("pfet_01v8_lvt", 0.35)
NFET = ("nfet_01v8", 0.15)
WIDTHS = [0.42, 0.6, 0.84, 1.0, 1.5, 2.0, 3.0, 4.0]
DIFFUSION_UM = 0.29

# Balance of rise and fall
# The nfet sees all of dvdd on its gate and the pfet only vrefp, so at equal width
# the nfet is several times faster. Each pfet is widened until it swings a plate
# as fast as the minimum nfet does at the typical corner. A long nfet would match
# too, but its gate charge kicks the plate at every edge and it holds a still
# plate weakly, so the bridge nodes followed every kick.
BALANCE_CORNER = "tt"

# Gate drive of the nfet at each check corner
# ff_hot is checked at 1.8 V, the top of the tables' gate sweep, so its fall
# reads slower than at its own 1.98 V.
CHECK_CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.8}
NFET_WIDTH = 0.42
HOLD_SCALE = {9: 4, 8: 2}
WIDTH_GRID = 0.05
SWING_FROM = 0.1


def table_path(device, corner):
    path = os.path.join(TABLE_DIR, f"{device}_{corner}.csv")
    if not os.path.exists(path):
        print(f"making {path}", flush=True)
        subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "gmid_tables.py"),
                        "--corner", corner, "--device", device, "--out", TABLE_DIR],
                       check=True, cwd=ROOT)
    return path


def table(device, corner=CORNER):
    path = table_path(device, corner)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"empty table {path}")
    return rows


def swing_ohm_um(lookup, length, vgs):
    """Integral of dV / I over the drain voltage from the far rail to SWING_FROM, in ohm um.

    C / W times this is the time a plate takes to cross, which a rising and a
    falling plate must share.
    """
    vds = [v for v in lookup.vds_values if v >= SWING_FROM - 1e-9 and v <= VREFP + 1e-9]
    inverse = [1.0 / lookup.at_vgs("id_per_um", length, v, vgs) for v in vds]
    return float(np.trapezoid(inverse, vds))


def triode_ohm_um(rows, length, vgs):
    """Resistance of a 1 um wide device at the table's smallest VDS."""
    candidates = [r for r in rows if abs(float(r["l_um"]) - length) < 1e-6]
    if not candidates:
        sys.exit(f"no rows at L = {length}")
    vds = min(float(r["vds"]) for r in candidates)
    candidates = [r for r in candidates if float(r["vds"]) == vds]
    row = min(candidates, key=lambda r: abs(float(r["vgs"]) - vgs))
    if abs(float(row["vgs"]) - vgs) > 0.011:
        sys.exit(f"table has no VGS near {vgs}")
    return vds / float(row["id_per_um"]), vds


def bit_loads(sizes):
    """Bottom-plate load of each bit, with the top node floating."""
    unit = sizes["unit_ff"]
    top_total = sizes["array_ff"] + sizes["top_parasitic_ff"]
    lsb_total = 16 * sizes["bridge_ff"]
    loads = {}
    for bit, units in zip(range(9, 3, -1), sizes["msb_units"]):
        switched = units * unit
        loads[bit] = switched * (top_total - switched) / top_total + sizes["bottom_ff"][bit]
    for bit, units in zip(range(3, -1, -1), sizes["lsb_units"]):
        switched = units * unit
        loads[bit] = switched * (lsb_total - switched) / lsb_total + sizes["bottom_ff"][bit]
    return loads


def main():
    print("reading C-DAC loads", flush=True)
    sizes = cdac_sizes(verbose=False)
    loads = bit_loads(sizes)

    # read the on-resistance of both devices at the slow corner
    print(f"reading gm/ID tables at {CORNER}", flush=True)
    pfet_ohm_um, vds = triode_ohm_um(table(PFET[0]), PFET[1], VREFP)
    nfet_ohm_um, _ = triode_ohm_um(table(NFET[0]), NFET[1], DVDD_MIN)
    print(f"{PFET[0]} L={PFET[1]}: {pfet_ohm_um / 1e3:.2f} kohm um at VSG = {VREFP} V, VDS = {vds} V")
    print(f"{NFET[0]} L={NFET[1]}: {nfet_ohm_um / 1e3:.2f} kohm um at VGS = {DVDD_MIN} V, VDS = {vds} V")

    # find the settling allowance
    taus = math.log(VREFP / (LSB_V / 4))
    allowed = (SETTLE_S - BUFFER_S) / SETTLE_MARGIN
    print(f"settling to 1/4 LSB takes {taus:.2f} time constants; "
          f"{allowed * 1e9:.0f} ns allowed after {BUFFER_S * 1e9:.0f} ns for the buffer and a margin of "
          f"{SETTLE_MARGIN:g}")

    # pick the narrowest device for each bit
    print(f"{'bit':>3} {'load':>8} {'pfet W':>7} {'t_p':>7} {'nfet W':>7} {'t_n':>7}")
    chosen = {}
    for bit, load in loads.items():
        picks = []
        for ohm_um in (pfet_ohm_um, nfet_ohm_um):
            width = next((w for w in WIDTHS if taus * ohm_um / w * load * 1e-15 <= allowed), None)
            if width is None:
                sys.exit(f"bit {bit}: no width settles in time")
            picks.append((width, taus * ohm_um / width * load * 1e-15))
        chosen[bit] = picks
        print(f"{bit:3d} {load:6.1f} f {picks[0][0]:7.2f} {picks[0][1] * 1e9:5.1f} n "
              f"{picks[1][0]:7.2f} {picks[1][1] * 1e9:5.1f} n")

    print("note that this estimate holds the other plates still; the cdac testbench times the whole array")

    # widen each pfet until its edge matches the minimum nfet's
    print(f"balancing rise and fall at {BALANCE_CORNER}: nfet W = {NFET_WIDTH} L = {NFET[1]}, "
          f"pfet widened on a {WIDTH_GRID} um grid", flush=True)
    lookups = {(device, corner): gmid.Table(table_path(device, corner))
               for device in (PFET[0], NFET[0]) for corner in CHECK_CORNERS}

    def fall_ohm(corner):
        return swing_ohm_um(lookups[NFET[0], corner], NFET[1], CHECK_CORNERS[corner]) / NFET_WIDTH

    def rise_ohm_um(corner):
        return swing_ohm_um(lookups[PFET[0], corner], PFET[1], VREFP)

    balance_w = math.ceil(rise_ohm_um(BALANCE_CORNER) / fall_ohm(BALANCE_CORNER) / WIDTH_GRID - 1e-9) * WIDTH_GRID
    balanced = {bit: round(max(chosen[bit][0][0], balance_w), 2) for bit in loads}
    print(f"a pfet of W = {balance_w:.2f} swings as fast as the nfet at {BALANCE_CORNER}")

    print(f"{'bit':>3} {'pfet W':>7}  " + "  ".join(f"{corner + ' fall/rise':>17}" for corner in CHECK_CORNERS))
    for bit, load in loads.items():
        ratios = [fall_ohm(corner) / (rise_ohm_um(corner) / balanced[bit]) for corner in CHECK_CORNERS]
        rise_ns = rise_ohm_um(CORNER) / balanced[bit] * load * 1e-15 * 1e9
        print(f"{bit:3d} {balanced[bit]:7.2f}  " + "  ".join(f"{ratio:17.2f}" for ratio in ratios) +
              f"   swing {rise_ns:.1f} ns at {CORNER}")
    print("note that ff_hot reads the nfet at 1.8 V, the top of the tables, below its 1.98 V dvdd")

    # estimate reference power from a full swing of every plate each conversion
    energy = sum(loads.values()) * 2 * 1e-15 * VREFP ** 2
    power = energy * RATE_HZ
    print(f"reference charge at most {power * 1e9:.0f} nW for both halves at {RATE_HZ / 1e3:.1f} kS/s "
          f"(limit {POWER_LIMIT_W * 1e9:.0f} nW with crowbar)")
    if power > POWER_LIMIT_W:
        sys.exit("reference power over budget")

    # scale the MSB drivers so their plates hold while the rest of the array swings
    print(f"bits {', '.join(str(bit) for bit in HOLD_SCALE)} are scaled "
          f"{', '.join(f'{scale}x' for scale in HOLD_SCALE.values())} in both devices, "
          "checked on the convert testbench at full scale", flush=True)
    for bit in loads:
        scale = HOLD_SCALE.get(bit, 1)
        pw, nw = round(balanced[bit] * scale, 2), round(NFET_WIDTH * scale, 2)
        area_p, area_n = pw * DIFFUSION_UM, nw * DIFFUSION_UM
        print(f"bit {bit}: {PFET[0]} W={pw:g} L={PFET[1]} ad={area_p:.4f} pd={2 * (pw + DIFFUSION_UM):.2f}, "
              f"{NFET[0]} W={nw} L={NFET[1]} ad={area_n:.4f} pd={2 * (nw + DIFFUSION_UM):.2f}")
    print("driver sizing done", flush=True)


if __name__ == "__main__":
    main()
