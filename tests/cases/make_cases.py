#!/usr/bin/env python3
"""Post-script test cases"""

import csv
import json
import math
from pathlib import Path

CASES = Path(__file__).resolve().parent
LSB = 2.4 / 1024


def wrdata(codes, vdd=1.8, garble=None, clocks=26):
    """An ngspice wrdata table of done and dout, the first code at 29 us and the next every clocks us."""
    names = ["time", "v(done)"] + [f"v(dout{bit})" for bit in range(9, -1, -1)]
    rows = []

    def row(time, done, code, override=None):
        bits = [vdd if (code >> bit) & 1 else 0.0 for bit in range(9, -1, -1)]
        if override:
            bit, value = override
            bits[9 - bit] = value
        rows.append([time, done] + bits)

    previous = 0
    row(0.0, 0.0, previous)
    for index, code in enumerate(codes):
        time = 29e-6 + clocks * 1e-6 * index
        override = garble[1:] if garble and garble[0] == index else None
        row(time, 0.0, previous)
        row(time + 1e-9, vdd, code, override)
        row(time + 1e-6, vdd, code, override)
        row(time + 1e-6 + 1e-9, 0.0, code)
        previous = code
    row(29e-6 + clocks * 1e-6 * (len(codes) - 1) + 1.5e-6, 0.0, previous)

    text = "".join(f"{name:<16}" for name in names).rstrip() + " \n"
    for values in rows:
        text += "".join(f" {value:.8e} " for value in values).rstrip() + " \n"
    return text


def log(lines):
    head = ["", "Note: No compatibility mode selected!", "", "Circuit: adc bench", "",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
            "No. of Data Rows : 2718"]
    return "\n".join(head + lines + ["Note: Simulation executed from .control section", ""])


def centre(code):
    return (code - 511.5) * LSB


def write(name, lines, text):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log(lines))
    (folder / "codes.txt").write_text(text)
    print(f"wrote {folder}")


def main():
    # write the convert case and its garbled copy
    convert_inputs = [128, 384, 640, 896]
    convert_codes = [128, 385, 640, 897]
    lines = (["warmup = 1.000000e+00"]
             + [f"input_{index} = {centre(code):.9e}" for index, code in enumerate(convert_inputs, 1)]
             + [f"lsb_v = {LSB:.9e}", "dvdd = 1.800000e+00", "range_count = 0", "ramp_select = 0.00000e+00"])
    write("post_convert", lines, wrdata([700] + convert_codes))
    write("post_garbled", lines, wrdata([700] + convert_codes, garble=(3, 4, 0.9)))

    # write the convert case with its full-scale and over-range inputs
    ranges = [1.2, -1.2, 1.3, -1.3]
    range_lines = [line for line in lines if not line.startswith("range_count")] + ["range_count = 4"]
    range_lines += [f"range_{index} = {value:.9e}" for index, value in enumerate(ranges, 1)]
    write("post_range", range_lines, wrdata([700] + convert_codes + [1023, 0, 1023, 0]))

    # write the static case, inputs out of order
    static_inputs = [576, 64, 960, 192, 832, 320, 704, 448]
    static_codes = [577, 63, 962, 192, 833, 320, 705, 449]
    lines = (["warmup = 1"]
             + [f"input_{index} = {centre(code):.9e}" for index, code in enumerate(static_inputs, 1)]
             + [f"lsb_v = {LSB:.9e}", "dvdd = 1.800000e+00", "ramp_select = 0.00000e+00"])
    write("post_static", lines, wrdata([700] + static_codes))

    # write the ripple case in the 2-bit ramp, its first conversion let pass
    lines = ["warmup = 1", f"input_1 = {centre(512):.9e}", f"lsb_v = {LSB:.9e}", "dvdd = 1.650000e+00",
             "ramp_select = 2.00000e+00"]
    write("post_ripple", lines, wrdata([300, 512, 513, 511, 512, 514], vdd=1.65, clocks=16))

    write_signoff_run(CASES / "datasheet_run")


# Sign-off run for the datasheet scripts

RUN_LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "ff_hot"
process = "ff"

[[spec]]
name = "function_corners"
figure = "convert.abs_err_lsb"
max = 1.5
unit = "LSB"

[[spec]]
name = "ripple_spread"
figure = "ripple.spread_lsb"
max = 2
unit = "LSB"
at = {vdd = [1.65, 1.95]}

[[spec]]
name = "preamp_noise"
figure = "preamp.noise_mv"
max = 0.6
unit = "mV rms"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 60
unit = "dB"
stretch = true

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 0.9
unit = "LSB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""

RUN_CONFIG = """include = "signoff/adc.limits.toml"

[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_mv"
min = -25
max = 25
unit = "mV"
samples = 3
corners = ["tt"]
"""

# Figures of the run: preamp_noise has no value at ss_cold
RUN_VALUES = [
    ("function_corners", "tt", 0.333333, "LSB"), ("function_corners", "ss_cold", 0.666667, "LSB"),
    ("function_corners", "ff_hot", 0.333333, "LSB"),
    *[("ripple_spread", f"{corner} vdd={vdd}", spread, "LSB")
      for corner, spread in (("tt", 0.0), ("ss_cold", 1.0), ("ff_hot", 0.0)) for vdd in (1.65, 1.95)],
    ("preamp_noise", "tt", 0.29, "mV rms"), ("preamp_noise", "ff_hot", 0.36, "mV rms"),
    ("sndr", "tt", 59.5, "dB"), ("sndr", "ss_cold", 58.7, "dB"), ("sndr", "ff_hot", 59.1, "dB"),
    ("sndr_stretch", "tt", 59.5, "dB"), ("sndr_stretch", "ss_cold", 58.7, "dB"), ("sndr_stretch", "ff_hot", 59.1, "dB"),
    ("dnl", "tt", 0.41, "LSB"), ("dnl", "ss_cold", 0.38, "LSB"), ("dnl", "ff_hot", 0.52, "LSB"),
    ("comparator_offset", "tt sample 1", 5.0, "mV"), ("comparator_offset", "tt sample 2", -12.5, "mV"),
    ("comparator_offset", "tt sample 3", 21.0, "mV"),
]

RUN_REPORT = {
    "version": "1.6c", "name": "adc", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
    "figures": {},
    "checks": {
        "spec": {"status": "open", "seconds": 1.0, "figures": {}, "items": [
            {"name": "function_corners", "status": "pass", "text": "0.666667 LSB (at most 1.5) at ss_cold"},
            {"name": "ripple_spread", "status": "pass", "text": "1 LSB (at most 2) at ss_cold vdd=1.65"},
            {"name": "preamp_noise", "status": "pass", "text": "0.36 mV rms (at most 0.6) at ff_hot"},
            {"name": "sndr", "status": "pass", "text": "58.7 dB (at least 58) at ss_cold"},
            {"name": "dnl", "status": "pass", "text": "0.52 LSB (at most 0.9) at ff_hot"},
            {"name": "logic_bench", "status": "fail", "text": "there is no [[bench]] named logic yet",
             "pending": "the logic bench is not built yet"},
            {"name": "comparator_offset", "status": "pass", "text": "21 mV (at least -25, at most 25) at tt sample 3"},
        ], "notes": ["stretch row sndr_stretch, missed on the schematic: 58.7 dB (at least 60) at ss_cold"]},
        "faults": {"status": "pass", "seconds": 1.0, "figures": {}, "notes": [],
                   "items": [{"name": "preamp_inputs_swapped", "status": "pass", "text": "caught"}]},
    },
    "inputs": {},
}

STATIC_CODES = [51, 183, 315, 447, 579, 711, 843, 972]
STATIC_BENDS = {"tt": 0, "ss_cold": 1, "ff_hot": -1}


def write_signoff_run(folder):
    run = folder / "adc"
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "signoff" / "adc.limits.toml").write_text(RUN_LIMITS)
    (folder / "signoff" / "adc.toml").write_text(RUN_CONFIG)
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(json.dumps(RUN_REPORT, indent=1) + "\n")
    with open(run / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([*entry, "schematic"] for entry in RUN_VALUES)

    def bench(name, point, files):
        path = run / "spec" / name / point
        path.mkdir(parents=True, exist_ok=True)
        for filename, text in files.items():
            (path / filename).parent.mkdir(parents=True, exist_ok=True)
            (path / filename).write_text(text)

    extracted = ("* The cells of bench\n* cdac, extracted by Magic\n.subckt cdac a b\n.ends\n"
                 "* cdac_drv, extracted by Magic\n.subckt cdac_drv a b\n.ends\n")
    schematic = "* The cells of bench\n* preamp\n.subckt preamp a b\n.ends\n"
    for corner in ("tt", "ss_cold", "ff_hot"):
        # static: the middle codes bent by one LSB at two corners
        bend = STATIC_BENDS[corner]
        codes = [code + (bend if 2 <= index <= 5 else 0) for index, code in enumerate(STATIC_CODES)]
        bench("static", corner, {
            "convert/run.log": "".join(f"input_{index} = {centre(code):.9e}\n"
                                       for index, code in enumerate(STATIC_CODES, 1))
            + f"lsb_v = {LSB:.9e}\n",
            "command.log": "".join(f"code_{index} = {code}\n" for index, code in enumerate(codes, 1)),
            "cells.spice": extracted})
        for vdd in ("1.65", "1.95"):
            step = 1 if corner == "ss_cold" else 0
            bench("ripple", f"{corner}_vdd_{vdd}", {
                "command.log": "".join(f"code_{index} = {520 + step * (index % 2)}\n" for index in range(5)),
                "cells.spice": extracted})
        bench("convert", corner, {"cells.spice": extracted})
        if corner != "ss_cold":
            bench("preamp", corner, {"cells.spice": schematic})
        bench("cdac", corner, {"run.log": f"full_scale_vppd = {2.3 + 0.01 * len(corner):.4f}\n"})

        # model: five seeds, a 64-code record and a 32-bin spectrum
        sndr = dict(entry[1:3] for entry in RUN_VALUES if entry[0] == "sndr")[corner]
        dnl = dict(entry[1:3] for entry in RUN_VALUES if entry[0] == "dnl")[corner]
        seeds = [(seed, round(dnl * (-1) ** seed * (0.5 + seed / 10), 4), round(0.3 + seed / 20, 4)) for seed in range(1, 6)]
        bench("model", corner, {
            "command.log": f"sndr_db = {sndr}\ndnl_lsb = {dnl}\ninl_lsb = {0.3 + len(corner) / 100:.2f}\n"
            f"amplitude_vppd = 2.2\nnoclip_range_vppd = 2.25\n",
            "seeds.csv": "seed,dnl_lsb,inl_lsb\n" + "".join(f"{seed},{d},{i}\n" for seed, d, i in seeds),
            "linearity.csv": "code,dnl_lsb,inl_lsb\n" + "".join(
                f"{code},{0.1 * math.sin(code):.4f},{0.2 * math.cos(code / 10):.4f}\n" for code in range(64)),
            "spectrum.csv": "bin,frequency_hz,power_dbfs\n" + "".join(
                f"{index},{index * 600.96:.2f},{-0.5 if index == 3 else -90.0 - index % 7:.1f}\n" for index in range(32)),
        })
    for sample in (1, 2, 3):
        bench("comparator_offset", f"tt_sample_{sample}", {"cells.spice": schematic})
    print(f"wrote {folder}")


if __name__ == "__main__":
    main()
