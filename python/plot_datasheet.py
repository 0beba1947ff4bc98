#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure  # noqa: E402
import adc_post  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def figures(path):
    return {name: values[-1] for name, values in adc_post.read_log(path).items()}


def static_plot(runs, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        folder = runs / "static" / corner
        log, post = adc_post.read_log(folder / "run.log"), figures(folder / "post.log")
        inputs = adc_post.read_inputs(log)
        codes = [post.get(f"code_{index}") for index in range(1, len(inputs) + 1)]
        if None in codes:
            sys.exit(f"{folder}: post.log lacks a code for every input")
        lsb = adc_post.required(log, "lsb_v")
        corrected, offset, gain = adc_measure.corrected_errors(inputs, lsb, codes)
        worst = adc_measure.worst_abs(corrected)
        axis.plot(inputs, corrected, marker="o", label=f"{corner} (worst {worst:.2f} LSB)")
        print(f"static {corner}: worst {worst:.3f} LSB, gain error {gain:.2f}%", flush=True)

    axis.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1.5, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("endpoint-corrected error (LSB)")
    axis.set_title("Static error, whole ADC, extracted C-DAC")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


def ripple_plot(runs, output):
    figure, axis = plt.subplots(figsize=(7.0, 3.4), dpi=110)
    # plot every corner with nominal devices, then the mismatch samples at tt
    folders = [(f"{corner}_vdd_{vdd}", f"{corner}, {vdd} V", "-") for corner in CORNERS for vdd in ("1.65", "1.95")]
    folders += [(path.name, path.name.replace("_vdd_", ", ").replace("_sample_", " V, sample "), "--")
                for path in sorted((runs / "ripple").glob("tt_vdd_*_sample_*"))]
    for name, label, style in folders:
        folder = runs / "ripple" / name
        post = figures(folder / "command.log")
        codes = [post[f"code_{index}"] for index in range(5) if f"code_{index}" in post]
        if len(codes) != 5:
            sys.exit(f"{folder}: expected the quiet code and four rippled ones")
        axis.plot(range(5), codes, marker="o", linestyle=style, markersize=4, label=label)
    axis.set_xticks(range(5), ["quiet", "1", "2", "3", "4"])
    axis.set_xlabel("conversion")
    axis.set_ylabel("code")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_title("Midscale code under supply ripple, extracted C-DAC")
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="plot the datasheet curves from a sign-off run")
    parser.add_argument("--runs", default="build/signoff/adc/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    static_plot(runs, out / "static_error.png")
    ripple_plot(runs, out / "ripple_codes.png")


if __name__ == "__main__":
    main()
