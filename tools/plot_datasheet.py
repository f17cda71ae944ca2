import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]
import sfdr as sfdr_bench  # noqa: E402
from holds import HoldError, held_outputs  # noqa: E402
from meas import raw, spectrum  # noqa: E402

USAGE = "usage: python3 tools/plot_datasheet.py [BUILD_SIGNOFF_DIR [noise|sfdr|model|sweep ...]]"
OUT = os.path.join(ROOT, "doc", "img")
SCHEMATIC, EXTRACTED = "saplow", "saplow_core"
NOISE_LIMIT = 0.7
MODEL_POINTS, MODEL_BIN = 4096, 960
MAX_ORDER = 9
DPI = 90


class Missing(Exception):
    """A file or figure that a plot needs is not in the run."""


def need(path, what):
    if not os.path.isfile(path):
        raise Missing(f"{path} is missing ({what})")
    return path


def values(top, config):
    """{(row, corner): value} of a configuration's values.csv."""
    path = need(os.path.join(top, config, "spec", "values.csv"), f"the rows of {config}")
    out = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            if row["value"]:
                out[(row["row"], row["where"])] = float(row["value"])
    return out


def corners(found, row, config):
    names = [where for (r, where) in found if r == row and " " not in where]
    if not names:
        raise Missing(f"{config}'s values.csv has no row {row}")
    return names


def post_figures(folder):
    """{name: value} of the 'name = value' lines of a run's post.log."""
    text = open(need(os.path.join(folder, "post.log"), "the bench's post output")).read()
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M)}


def figure(figures, name, folder):
    if name not in figures:
        raise Missing(f"{folder}/post.log prints no {name}")
    return figures[name]


def corner_param(folder, name):
    text = open(need(os.path.join(folder, "run.sp"), "the deck as run")).read()
    m = re.search(rf"^\.param {name}=(\S+)", text, re.M)
    if not m:
        raise Missing(f"{folder}/run.sp sets no {name}")
    return float(m.group(1))


def save(fig, name):
    path = os.path.join(OUT, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{os.path.normpath(path)}: {os.path.getsize(path) / 1024:.1f} kB")


# ---- NOISE RATIO, NR_EN ON AND OFF ----

def noise_nr_on_off(top):
    series = []
    for config, label in ((SCHEMATIC, "schematic"), (EXTRACTED, "extracted core")):
        found = values(top, config)
        names = corners(found, "noise_ratio", config)
        on, off = [], []
        for corner in names:
            folder = os.path.join(top, config, "spec", "track_noise", corner)
            figures = post_figures(folder)
            ratio = figure(figures, "noise_ratio", folder)
            # the row and the run folder must be the same run
            if abs(ratio - found[("noise_ratio", corner)]) > 1e-3:
                raise Missing(f"{folder}: noise_ratio {ratio} is not the row's "
                              f"{found[('noise_ratio', corner)]}")
            on.append(found[("noise_ratio", corner)])
            off.append(figure(figures, "noise_ratio_conv", folder))
        series.append((label, names, on, off))
    names = series[0][1]
    if series[1][1] != names:
        raise Missing(f"the configurations ran different corners: {names}, {series[1][1]}")

    fig, ax = plt.subplots(figsize=(7, 3.6))
    x = np.arange(len(names))
    width = 0.2
    bars = [(series[0][2], "schematic, NR_EN = 1", "#1f77b4", ""),
            (series[0][3], "schematic, NR_EN = 0 (conventional)", "#aec7e8", ""),
            (series[1][2], "extracted core, NR_EN = 1", "#d62728", "//"),
            (series[1][3], "extracted core, NR_EN = 0 (conventional)", "#ff9896", "//")]
    for k, (vals, label, colour, hatch) in enumerate(bars):
        pos = x + (k - 1.5) * width
        ax.bar(pos, vals, width, label=label, color=colour, hatch=hatch, edgecolor="k", lw=0.4)
        for p, v in zip(pos, vals):
            ax.text(p, v + 0.02, f"{v:.2f}", ha="center", va="bottom", fontsize=6)
    ax.axhline(NOISE_LIMIT, color="k", ls="--", lw=1, label="limit, NR_EN = 1: 0.7")
    ax.axhline(1.0, color="grey", ls=":", lw=1, label="2kT/Cs (plain sampling)")
    ax.set_xticks(x, names)
    ax.set_ylabel("sampled noise / (2kT/Cs)")
    ax.set_ylim(0, 1.1 * max(max(s[3]) for s in series) + 0.25)
    ax.legend(fontsize=6.5, loc="upper left", ncol=3)
    ax.grid(axis="y", alpha=0.3)
    ax.set_title("Track-phase noise ratio, .noise estimates: track_noise bench, schematic "
                 "(saplow) and extracted core (saplow_core)", fontsize=8)
    fig.tight_layout()
    save(fig, "noise_nr_on_off.png")


# ---- SFDR SPECTRUM, EXTRACTED CORE ----

def harmonics(ax, cycles, n, level):
    for order in range(2, MAX_ORDER + 1):
        b = spectrum.harmonic_bin(order, cycles, n)
        ax.annotate(f"H{order}", (b, level[b]), xytext=(0, 4), textcoords="offset points",
                    ha="center", fontsize=6, color="#d62728")


def spectrum_db(samples, signal_bin):
    p = spectrum.bin_powers(samples)
    return 10 * np.log10(np.maximum(p, 1e-30) / p[signal_bin])


def sfdr_spectrum(top):
    found = values(top, EXTRACTED)
    names = corners(found, "sfdr", EXTRACTED)
    if "tt" not in names:
        raise Missing(f"{EXTRACTED}'s values.csv has no sfdr at tt")
    worst = min(names, key=lambda c: found[("sfdr", c)])
    shown = ["tt"] + ([worst] if worst != "tt" else [])
    fig, axes = plt.subplots(len(shown), 1, figsize=(7, 2.3 * len(shown) + 0.6), sharex=True)
    axes = np.atleast_1d(axes)
    n, cycles = sfdr_bench.COUNT, sfdr_bench.CYCLES
    for ax, corner in zip(axes, shown):
        folder = os.path.join(top, EXTRACTED, "spec", "sfdr", corner)
        tran = raw.find(need(os.path.join(folder, "sfdr.raw"), "the sfdr bench's waveforms"),
                        "transient")
        clk_falls = sfdr_bench.FIRST + sfdr_bench.TCLK * np.arange(n)
        try:
            _, held = held_outputs(tran, corner_param(folder, "vdd"), corner_param(folder, "dvdd"),
                                   clk_falls, sfdr_bench.TCLK)
        except HoldError as error:
            raise Missing(f"{folder}: {error}")
        row = found[("sfdr", corner)]
        again = spectrum.sfdr(held, cycles)["sfdr_db"]
        # the row and the raw file must be the same run
        if abs(again - row) > 0.01:
            raise Missing(f"{folder}: the raw file gives SFDR {again:.3f} dB, the row {row} dB")
        level = spectrum_db(held, cycles)
        bins = np.arange(len(level))
        ax.vlines(bins, -140, level, lw=2)
        ax.plot(bins, level, "o", ms=2)
        harmonics(ax, cycles, n, level)
        ax.axhline(-row, color="k", ls="--", lw=0.8)
        ax.set_ylim(-140, 10)
        ax.set_ylabel("dBc")
        ax.grid(alpha=0.3)
        ax.set_title(f"{corner}: SFDR {row:.2f} dB (sfdr bench, extracted core, 64 samples, "
                     f"15/64 fs)", fontsize=8)
    axes[-1].set_xlabel(f"bin of {n} (40 MS/s: 0.625 MHz a bin)")
    fig.suptitle("Held output spectrum, whole circuit with the extracted core (saplow_core)",
                 fontsize=9)
    fig.tight_layout()
    save(fig, "sfdr_spectrum.png")


# ---- MODEL SNDR SPECTRUM ----

def model_spectrum(top, corner="tt"):
    folder = os.path.join(top, SCHEMATIC, "spec", "model", corner)
    path = need(os.path.join(folder, "model_record_9m.txt"),
                "the model bench's 9.375 MHz record; run the model bench first")
    record = np.loadtxt(path, ndmin=1)
    if len(record) != MODEL_POINTS:
        raise Missing(f"{path} holds {len(record)} samples, not {MODEL_POINTS}")
    level = spectrum_db(record, MODEL_BIN)
    if int(np.argmax(level[1:])) + 1 != MODEL_BIN:
        raise Missing(f"{path}: the largest bin is not the tone's bin {MODEL_BIN}")
    p = spectrum.bin_powers(record)
    sndr = 10 * math.log10(p[MODEL_BIN] / (p[1:].sum() - p[MODEL_BIN]))
    fig, ax = plt.subplots(figsize=(7, 3.2))
    ax.plot(np.arange(len(level)), level, lw=0.6)
    harmonics(ax, MODEL_BIN, MODEL_POINTS, level)
    ax.set_xlim(0, MODEL_POINTS // 2)
    ax.set_ylim(max(-200, level[1:].min() - 5), 10)
    ax.set_xlabel(f"bin of {MODEL_POINTS} (tone at bin {MODEL_BIN}, 9.375 MHz at 40 MS/s)")
    ax.set_ylabel("dBc")
    ax.grid(alpha=0.3)
    ax.set_title(f"model (real-number), not compared with the transistors\n"
                 f"SNDR {sndr:.2f} dB: model bench, {corner}, {MODEL_POINTS}-point coherent record",
                 fontsize=8)
    fig.tight_layout()
    save(fig, "model_sndr_spectrum.png")


# ---- SFDR AGAINST INPUT FREQUENCY (make sfdr-sweep's record) ----

SWEEP_RECORD = os.path.join(ROOT, "doc", "records", "sfdr_sweep.txt")
SFDR_LIMIT, SFDR_STRETCH = 60, 70


def sweep_points(path):
    """{corner: {bin: {figure: value}}} of the record's 'sfdr CORNER bin=N: ...' lines."""
    text = open(need(path, "make sfdr-sweep's record")).read()
    out = {}
    for m in re.finditer(r"^sfdr (\w+) bin=(\d+)(?:\.0+)?: (.*)$", text, re.M):
        figures = dict(kv.split("=") for kv in m.group(3).split(", "))
        out.setdefault(m.group(1), {})[int(m.group(2))] = {k: float(v) for k, v in figures.items()}
    if not out:
        raise Missing(f"{path} holds no sfdr figures")
    return out


def sfdr_sweep(top):
    del top  # the figures come from the committed record, not from build/
    found = sweep_points(SWEEP_RECORD)
    wanted = [int(b) for b in re.search(r"--at bin=([\d,]+)",
                                        open(SWEEP_RECORD).read()).group(1).split(",")]
    missing = [f"{c} bin {b}" for c in found for b in wanted if b not in found[c]]
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True,
                                  gridspec_kw={"height_ratios": [3, 2]})
    colours = {"tt": "#1f77b4", "ss_cold": "#d62728", "ss_hot": "#ff7f0e", "ff_cold": "#2ca02c"}
    for corner, points in found.items():
        bins = sorted(points)
        f = [points[b]["f_in_mhz"] for b in bins]
        c = colours.get(corner, "k")
        ax.plot(f, [points[b]["sfdr_db"] for b in bins], "o-", color=c, label=f"{corner}: SFDR")
        ax.plot(f, [-points[b]["hd3_dbc"] for b in bins], "s--", color=c, ms=3, lw=0.8,
                label=f"{corner}: -HD3")
        ax.plot(f, [-points[b]["hd2_dbc"] for b in bins], "^:", color=c, ms=3, lw=0.8,
                label=f"{corner}: -HD2")
        ax2.plot(f, [points[b]["x_edge_pk_mv"] / 2 for b in bins], "o-", color=c,
                 label=f"{corner}")
    ax.axhline(SFDR_LIMIT, color="k", ls="--", lw=1, label="limit 60 dB")
    ax.axhline(SFDR_STRETCH, color="grey", ls=":", lw=1, label="stretch 70 dB")
    ax.set_ylabel("dB")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2, loc="upper right")
    ax.set_ylim(45, 125)
    title = ("SFDR against input frequency, 2 Vppd, 40 MS/s, 64-point coherent records:\n"
             "sfdr bench, extracted core in the whole circuit (make sfdr-sweep)")
    if missing:
        title += "\nno figure (failed run): " + ", ".join(missing)
    ax.set_title(title, fontsize=8)
    ax2.set_ylabel("X at the edge, mV a side")
    ax2.set_xlabel("input frequency (MHz); fs/2 = 20 MHz")
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=6)
    ax2.set_title("track loop's residual at X when S_FB opens (peak, one side)", fontsize=8)
    fig.tight_layout()
    save(fig, "sfdr_sweep.png")
    if missing:
        raise Missing("the record lacks " + ", ".join(missing))


PLOTS = {"noise": noise_nr_on_off, "sfdr": sfdr_spectrum, "model": model_spectrum,
         "sweep": sfdr_sweep}


def main(argv):
    top = argv[0] if argv else os.path.join("build", "signoff")
    chosen = argv[1:] or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not os.path.isdir(top):
        sys.exit(USAGE)
    os.makedirs(OUT, exist_ok=True)
    failed = []
    for name in chosen:
        try:
            PLOTS[name](top)
        except (Missing, raw.RawError, KeyError, ValueError, OSError) as error:
            failed.append(f"plot_datasheet: {name}: {error}")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main(sys.argv[1:])
