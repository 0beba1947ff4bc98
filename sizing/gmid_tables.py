#!/usr/bin/env python3
"""gm/ID tables from ngspice sweeps"""

import argparse
import csv
import math
import os
import subprocess
import sys
import time

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]),
}

CORNERS = {
    "tt": ("tt", 27.0),
    "ss": ("ss", 27.0),
    "ff": ("ff", 27.0),
    "ss_cold": ("ss", -20.0),
    "ff_hot": ("ff", 85.0),
}

VDS_VALUES = [0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2]
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]
WIDTH_UM = 2.0
DIFFUSION_UM = 0.29


def instance_vector(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def write_deck(path, device, polarity, lengths, section, temp, data_dir):
    width = WIDTH_UM
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    lines = [f"gm/ID sweep of {device}",
             f".lib {LIBRARY} {section}",
             f".temp {temp}",
             "vg g 0 0",
             "vd d 0 0.9"]

    # mirror the bias for the PMOS so one sweep covers both types
    if polarity == "p":
        lines += ["eg gx 0 g 0 -1", "ed dx 0 d 0 -1"]
        gate, drain = "gx", "dx"
    else:
        gate, drain = "g", "d"

    for index, length in enumerate(lengths, start=1):
        lines.append(f"XM{index} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                     f"W={width} L={length} nf=1 ad={area:.4f} as={area:.4f} "
                     f"pd={perimeter:.4f} ps={perimeter:.4f}")

    saves = [instance_vector(i, device, q)
             for i in range(1, len(lengths) + 1) for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(saves)]
    for number, vds in enumerate(VDS_VALUES):
        lines += [f"alter vd dc = {vds}",
                  "dc vg 0 1.8 0.01",
                  f"wrdata {data_dir}/sweep_{number}.txt " + " ".join(saves),
                  f"echo progress vds = {vds}"]
    lines += ["quit", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_sweep(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    return header, rows


def sweep_device(device, corner, out_dir):
    polarity, lengths = DEVICES[device]
    section, temp = CORNERS[corner]
    run_dir = os.path.abspath(os.path.join(out_dir, f"run_{device}_{corner}"))
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "sweep.sp")
    write_deck(deck, device, polarity, lengths, section, temp, run_dir)

    # run the sweep
    print(f"sweeping {device} at {corner} ({section}, {temp} C), "
          f"{len(lengths)} lengths x {len(VDS_VALUES)} VDS", flush=True)
    start = time.time()
    result = subprocess.run(["timeout", "600", "ngspice", "-b", deck],
                            cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"ngspice failed for {device}; see {run_dir}/ngspice.log")
    print(f"  ngspice finished in {time.time() - start:.1f} s", flush=True)

    # convert to per-um rows
    rows_out = []
    for number, vds in enumerate(VDS_VALUES):
        header, rows = read_sweep(os.path.join(run_dir, f"sweep_{number}.txt"))
        column = {name: position for position, name in enumerate(header)}
        for row in rows:
            vgs = row[0]
            for index, length in enumerate(lengths, start=1):
                value = {q: row[column[instance_vector(index, device, q)]]
                         for q in QUANTITIES}
                current = abs(value["id"])
                gm = abs(value["gm"])
                gds = abs(value["gds"])
                cgg = abs(value["cgg"])
                gm_id = gm / current if current > 0 else 0.0
                gds_id = gds / current if current > 0 else 0.0
                ft = gm / (2 * math.pi * cgg) if cgg > 0 else 0.0
                rows_out.append({
                    "l_um": length, "vgs": round(vgs, 4), "vds": vds,
                    "id_per_um": current / WIDTH_UM,
                    "gm_id": gm_id, "gds_id": gds_id,
                    "gm_per_um": gm / WIDTH_UM, "gds_per_um": gds / WIDTH_UM,
                    "cgg_per_um": cgg / WIDTH_UM, "ft": ft,
                    "vth": abs(value["vth"]), "w_um": WIDTH_UM,
                })

    # write the table
    table = os.path.join(out_dir, f"{device}_{corner}.csv")
    fields = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "gds_id", "gm_per_um",
              "gds_per_um", "cgg_per_um", "ft", "vth", "w_um"]
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows_out:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v)
                             for k, v in row.items()})
    print(f"  wrote {table} ({len(rows_out)} rows)", flush=True)


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's 1.8 V devices")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="sweep only these devices (default: all)")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    for device in args.device or list(DEVICES):
        sweep_device(device, args.corner, args.out)
    print("gm/ID tables done", flush=True)


if __name__ == "__main__":
    main()
