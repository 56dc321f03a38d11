"""Datasheet plots"""

from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from akaveil import macro_bench, measure, waveforms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = (1, 2)
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIGURE_SIZE = (6.0, 3.8)
DPI = 100


class PlotError(Exception):
    """A run that a plot needs is missing or unreadable."""


def run_folder(root, bench, corner, seed):
    folder = Path(root) / "spec" / bench / f"{corner}_sample_{seed}"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run the target that writes it first")
    return folder


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path}", flush=True)


def read_table(path):
    """Columns of a wrdata file with one scale and named vectors."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise PlotError(f"{path} holds fewer than two rows of data")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise PlotError(f"{path} holds a field that is not a number") from None
    return [name.lower() for name in rows[0]], data


# Virtual supply against VDDA

def plot_supply(root, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        _, data = read_table(run_folder(root, "supply", corner, 1) / "supply_sweep.txt")
        vdda, vvdd = data[:, 0], data[:, 1:]
        axes.fill_between(vdda, vvdd.min(axis=1), vvdd.max(axis=1), color=COLOURS[corner], alpha=0.3)
        axes.plot(vdda, vvdd.mean(axis=1), color=COLOURS[corner], label=f"{corner}, 16 columns")
    axes.axvspan(1.62, 1.98, color="0.9", zorder=0, label="supply range")
    for limit in (0.33, 0.70):
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VDDA (V)")
    axes.set_ylabel("VVDD (V)")
    axes.set_ylim(0.30, 0.72)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, "supply bench, extracted column on schematic bias, die of seed 1 (make datasheet)")
    save(figure, out / "vvdd_vs_vdda.png")


# Wake waveform

def plot_wake(root, out, corner):
    folder = run_folder(root, "macro", corner, 1)
    naming = macro_bench.column_naming((folder / "cells.spice").read_text())
    waves = waveforms.read_wrdata(folder / "macro.txt")
    time = waves["time"] * 1e6
    traces = [("EN", "v(en)"), ("VVDD column 0", f"v({macro_bench.vvdd_node(0)})"),
              ("VM1 cell 0/0", f"v({naming.cell(0, 0, 'vm1')})"),
              ("VNW", f"v({macro_bench.BIAS_NODES['vnw']})"), ("BIT column 0", "v(bit0)")]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True, height_ratios=(1, 2))
    for label, name in traces:
        if name not in waves:
            raise PlotError(f"{folder / 'macro.txt'} has no {name}")
        axes = upper if label in ("EN", "BIT column 0") else lower
        axes.plot(time, waves[name], label=label, linewidth=0.9)
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.set_ylim(0.25, 0.75)
    upper.legend(fontsize=7, loc="center right")
    lower.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, f"macro bench at {corner}, extracted column, die of seed 1 (make corners)")
    save(figure, out / f"wake_{corner}.png")


# Flipped bits per corner

def figure_value(log_text, log_path, name):
    values = re.findall(rf"^{name} = ([-0-9.eE+]+)$", log_text, re.M)
    if len(values) != 1:
        raise PlotError(f"{log_path} prints {name} {len(values)} times")
    return float(values[0])


def plot_flips(root, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.35
    for index, seed in enumerate(SEEDS):
        flips, model_flips = [], []
        for corner in CORNERS:
            log_path = run_folder(root, "macro", corner, seed) / "command.log"
            log_text = log_path.read_text()
            flips.append(figure_value(log_text, log_path, "flipped_bits"))
            model_flips.append(measure.KEY_BITS / 100 * figure_value(log_text, log_path, "model_flip_pct"))
        positions = np.arange(len(CORNERS)) + (index - 0.5) * width
        axes.bar(positions, flips, width, label=f"transistors, seed {seed}")
        axes.plot(positions, model_flips, "k_", markersize=14, label="model" if index == 0 else None)
    axes.axhline(12, color="0.4", linestyle="--", linewidth=0.8, label="limit, 12 bits")
    axes.set_xticks(np.arange(len(CORNERS)), CORNERS)
    axes.set_ylabel("bits of 256 against the typical read")
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footnote(figure, "macro bench, extracted column, seeds 1 and 2 (make corners); model from the same runs")
    save(figure, out / "flipped_bits.png")


# Model bit error against temperature and supply

def plot_ber(sweep_path, out):
    document = json.loads(Path(sweep_path).read_text())
    paper = document["paper"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.6), sharey=True)
    for result in document["results"]:
        temps = sorted(result["ber_by_temperature_pct"], key=float)
        left.plot([float(t) for t in temps], [result["ber_by_temperature_pct"][t] for t in temps], "o-",
                  label=f"model, seed {result['seed']}")
        supplies = sorted(result["ber_by_supply_pct"], key=float)
        right.plot([float(v) for v in supplies], [result["ber_by_supply_pct"][v] for v in supplies], "o-",
                   label=f"model, seed {result['seed']}")

    # Draw the paper's rates away from the same typical point
    temps = np.array([0.0, 27.0, 70.0])
    left.plot(temps, paper["native_ber_pct"] + paper["ber_per_10c_pct"] * np.abs(temps - 27) / 10, "k--s",
              label="paper, 0.30% + 0.12% per 10 C")
    supplies = np.array([1.62, 1.8, 1.98])
    right.plot(supplies, paper["native_ber_pct"] + paper["ber_per_100mv_pct"] * np.abs(supplies - 1.8) / 0.1,
               "k--s", label="paper, 0.30% + 0.057% per 0.1 V")
    left.set_xlabel("temperature (C), 1.8 V")
    right.set_xlabel("supply (V), 27 C")
    left.set_ylabel("bit error against the golden key at 27 C, 1.8 V (%)")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure, "model, from the tt macro runs of make corners (make ber); noise is a .noise estimate; "
                     "paper points are measured in 65 nm")
    save(figure, out / "model_ber.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the project's runs.")
    parser.add_argument("--supply", required=True, help="signoff sim output folder of the supply bench")
    parser.add_argument("--corners", required=True, help="signoff sim output folder of make corners")
    parser.add_argument("--ber", required=True, help="JSON written by make ber")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_supply(args.supply, out)
        plot_wake(args.corners, out, "tt")
        plot_wake(args.corners, out, "ss_cold")
        plot_flips(args.corners, out)
        plot_ber(args.ber, out)
    except (PlotError, OSError, KeyError, waveforms.WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
