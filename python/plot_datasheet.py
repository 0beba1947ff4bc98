#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure  # noqa: E402
from run_folder import CORNERS, Run, RunError, number, point, read_csv  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTS = ("static", "ripple", "linearity", "seeds", "spectrum")
RIPPLE_SUPPLIES = ("1.65", "1.95")
STATIC_LIMIT_LSB = 1.5
DNL_LIMIT_LSB = 0.9
WIDTH, HEIGHT, DPI = 6.0, 3.4, 100
SPECTRUM_FLOOR_DB = -140
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}


class PlotError(Exception):
    pass


def worst_sndr_corner(sndr):
    """The corner with the lowest SNDR, from {corner: dB}."""
    if not sndr:
        raise PlotError("no corner has an SNDR")
    return min(sndr, key=lambda corner: sndr[corner])


def worst_dnl_corner(dnl):
    """The corner with the largest DNL magnitude, from {corner: LSB}."""
    if not dnl:
        raise PlotError("no corner has a DNL")
    return max(dnl, key=lambda corner: abs(dnl[corner]))


def worst_seed(seeds):
    """(seed, dnl) with the largest DNL magnitude, from [(seed, dnl, inl)]."""
    if not seeds:
        raise PlotError("no seed")
    seed, dnl, _inl = max(seeds, key=lambda entry: abs(entry[1]))
    return seed, dnl


def read_table(run, corner, filename, columns):
    path = run.file("model", corner, filename)
    rows = read_csv(path, columns)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return [[number(field, f"{path}, line {index}") for field in row] for index, row in enumerate(rows, 2)]


def read_seeds(run, corner):
    return [(int(seed), dnl, inl) for seed, dnl, inl in read_table(run, corner, "seeds.csv", ["seed", "dnl_lsb", "inl_lsb"])]


def model_figures(run, key):
    return {corner: run.figure("model", corner, key) for corner in CORNERS}


def stamp(figure, run_name, source):
    figure.text(0.995, 0.005, f"sign-off run {run_name}, {source}", ha="right", va="bottom", fontsize=6, color="#555555")


def save(figure, output):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)", flush=True)


def static_plot(run, run_name, output):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner in CORNERS:
        inputs, lsb, codes = run.static_record(corner)
        try:
            corrected, _offset, gain = adc_measure.corrected_errors(inputs, lsb, codes)
        except adc_measure.MeasurementError as error:
            raise PlotError(f"static at {corner}: {error}") from None
        order = sorted(range(len(inputs)), key=lambda index: inputs[index])
        worst = adc_measure.worst_abs(corrected)
        axis.plot([inputs[index] for index in order], [corrected[index] for index in order], marker="o",
                  color=COLOURS[corner], label=f"{corner} (worst {worst:.2f} LSB)")
        print(f"static {corner}: worst {worst:.3f} LSB, gain error {gain:.2f}%", flush=True)

    for level in (STATIC_LIMIT_LSB, -STATIC_LIMIT_LSB):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("endpoint-corrected error (LSB)")
    axis.set_title("Static error, eight DC inputs")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    stamp(figure, run_name, run.source("static"))
    save(figure, output)


def ripple_plot(run, run_name, output):
    figure, axis = plt.subplots(figsize=(WIDTH + 1.0, HEIGHT))

    # draw every corner with nominal devices, then the mismatch samples at tt
    runs = [(point(corner, vdd), f"{corner}, {vdd} V", "-") for corner in CORNERS for vdd in RIPPLE_SUPPLIES]
    runs += [(path.name, path.name.replace("_vdd_", ", ").replace("_sample_", " V, sample "), "--")
             for path in sorted(run.bench("ripple", "x").parent.glob("tt_vdd_*_sample_*"))]
    palette = plt.get_cmap("tab20")
    drawn = []
    for index, (name, label, style) in enumerate(runs):
        figures = run.figures("ripple", name, ("command.log",))
        codes = [figures[f"code_{count}"][-1] for count in range(5) if f"code_{count}" in figures]
        if len(codes) != 5:
            raise PlotError(f"{run.bench('ripple', name)}: expected the quiet code and four rippled ones")
        axis.plot(range(5), codes, marker="o", linestyle=style, markersize=4, color=palette(index % 20), label=label)
        drawn += codes
    axis.set_ylim(min(drawn) - 3, max(drawn) + 3)
    axis.set_xticks(range(5), ["quiet", "1", "2", "3", "4"])
    axis.set_xlabel("conversion")
    axis.set_ylabel("code")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_title("Midscale code under supply ripple")
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.grid(alpha=0.3)
    stamp(figure, run_name, run.source("ripple"))
    save(figure, output)


def linearity_plot(run, run_name, output):
    corner = worst_dnl_corner(model_figures(run, "dnl_lsb"))
    seed, _dnl = worst_seed(read_seeds(run, corner))
    rows = read_table(run, corner, "linearity.csv", ["code", "dnl_lsb", "inl_lsb"])
    codes, dnl, inl = zip(*rows)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT + 0.8), sharex=True)
    upper.plot(codes, dnl, linewidth=0.7, color="#1f77b4")
    for level in (DNL_LIMIT_LSB, -DNL_LIMIT_LSB):
        upper.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"DNL and INL of the worst seed ({seed}) at {corner}, "
                    f"DNL {max(dnl, key=abs):+.2f} LSB, INL {max(inl, key=abs):+.2f} LSB", fontsize=9)
    lower.plot(codes, inl, linewidth=0.7, color="#d62728")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    print(f"linearity: worst seed {seed} at {corner}", flush=True)
    stamp(figure, run_name, "model")
    save(figure, output)


def seeds_plot(run, run_name, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH + 1.0, HEIGHT))
    for corner in CORNERS:
        seeds = read_seeds(run, corner)
        numbers = [seed for seed, _, _ in seeds]
        left.plot(numbers, [dnl for _, dnl, _ in seeds], "o", markersize=3, color=COLOURS[corner], label=corner)
        right.plot(numbers, [inl for _, _, inl in seeds], "o", markersize=3, color=COLOURS[corner], label=corner)
        print(f"seeds {corner}: {len(seeds)} seeds, worst DNL {worst_seed(seeds)[1]:+.3f} LSB", flush=True)
    for level in (DNL_LIMIT_LSB, -DNL_LIMIT_LSB):
        left.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    left.set_ylabel("worst DNL (LSB)")
    right.set_ylabel("worst INL (LSB)")
    for axis in (left, right):
        axis.set_xlabel("seed")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Worst DNL and INL of each capacitor-mismatch seed", fontsize=10)
    stamp(figure, run_name, "model")
    save(figure, output)


def spectrum_plot(run, run_name, output):
    sndr = model_figures(run, "sndr_db")
    corner = worst_sndr_corner(sndr)
    rows = read_table(run, corner, "spectrum.csv", ["bin", "frequency_hz", "power_dbfs"])
    frequency = [row[1] / 1e3 for row in rows]
    power = [row[2] for row in rows]

    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(frequency, power, linewidth=0.6, color="#1f77b4")

    # Scale to the noise floor
    # The record's mean is removed, so the DC bin lies hundreds of dB down.
    axis.set_ylim(SPECTRUM_FLOOR_DB, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Spectrum at {corner}, the worst corner: SNDR {sndr[corner]:.2f} dB")
    axis.grid(alpha=0.3)
    print(f"spectrum: worst corner {corner}, SNDR {sndr[corner]:.2f} dB", flush=True)
    stamp(figure, run_name, "model")
    save(figure, output)


DRAWERS = {"static": (static_plot, "static_error.png"), "ripple": (ripple_plot, "ripple_codes.png"),
           "linearity": (linearity_plot, "linearity.png"), "seeds": (seeds_plot, "seeds.png"),
           "spectrum": (spectrum_plot, "spectrum.png")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/adc", help="the run folder")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--commit", help="the commit the run was made on (default: HEAD of the run's checkout)")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    args = parser.parse_args(arguments)

    chosen = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in DRAWERS]
    if unknown or not chosen:
        sys.exit(f"plot_datasheet: choose from {', '.join(PLOTS)}, not '{args.only}'")
    try:
        run = Run(args.run)
        run_name = args.commit or run.commit()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in chosen:
            drawer, filename = DRAWERS[name]
            drawer(run, run_name, out / filename)
    except (RunError, PlotError) as error:
        plt.close("all")
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
