#!/usr/bin/env python3
import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"

_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

CORNERS = ["tt", "slow", "fast"]
COLORS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
STYLES = {0.36: ":", 0.40: "-", 0.44: "--"}
SWEEP_STEPS = 10


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folders(runs, bench):
    """Run folders of one bench under runs, as (corner, vdd, vdd_io, folder), in corner and supply order."""
    found = []
    for folder in sorted(runs.glob(f"**/spec/{bench}/*_vdd_*")):
        corner = folder.name.split("_vdd_")[0]
        deck = folder / "run.sp"
        if not deck.is_file():
            raise PlotError(f"{folder}: no run.sp")
        text = deck.read_text()
        rails = {}
        for name in ("vdd", "vdd_io"):
            match = re.search(rf"^\.param {name}=(\S+)$", text, re.MULTILINE)
            if match is None:
                raise PlotError(f"{deck}: no .param {name}")
            rails[name] = float(match.group(1))
        found.append((corner, rails["vdd"], rails["vdd_io"], folder))
    if not found:
        raise PlotError(f"no {bench} runs under {runs}")
    order = {name: index for index, name in enumerate(CORNERS)}
    return sorted(found, key=lambda run: (order.get(run[0], len(order)), run[1]))


# RATE AGAINST TAIL

def sweep_curve(vdd, vdd_io, folder):
    """Delivered tail in nA and rate in kHz of each step that has a rate, counted by the sweep bench's own rules."""
    settings = argparse.Namespace(vdd=vdd, vdd_io=vdd_io)
    names = measure.BENCHES["sweep"][1]
    waves = [measure.read_wave(folder / f"sweep_{step}.dat", names) for step in range(SWEEP_STEPS)]
    figures = measure.sweep(waves, settings)
    tails, rates = [], []
    for step in range(SWEEP_STEPS):
        rate = figures.get(f"rate_{step}_khz")
        if rate is None:
            print(f"plots: {folder}: step {step} has no rate", file=sys.stderr)
            continue
        tails.append(figures[f"tail_{step}_na"])
        rates.append(rate)
    return np.array(tails), np.array(rates)


def plot_rate(runs, path):
    figure, axes = plt.subplots(figsize=(6.0, 4.2))
    for corner, vdd, vdd_io, folder in run_folders(runs, "sweep"):
        tails, rates = sweep_curve(vdd, vdd_io, folder)
        axes.loglog(tails, rates, STYLES.get(round(vdd, 2), "-."), marker="o", markersize=3,
                    color=COLORS.get(corner, "black"), label=f"{corner}, {vdd:.2f} V")

    # SPECIFICATION LIMITS
    axes.plot([1.8, 2.2], [20, 20], color="black", linewidth=2)
    axes.annotate("20 kHz max at 2 nA", (2.1, 19), xytext=(2.4, 10.5), fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.plot([36, 44], [200, 200], color="black", linewidth=2)
    axes.annotate("200 kHz min at 40 nA", (38, 210), xytext=(8, 560), fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})

    axes.set_xlabel("tail current (nA)")
    axes.set_ylabel("firing rate (kHz)")
    axes.set_xlim(1.7, 48)
    axes.set_ylim(8, 800)
    axes.set_xticks([2, 5, 10, 20, 40], labels=["2", "5", "10", "20", "40"])
    axes.set_yticks([10, 20, 50, 100, 200, 500], labels=["10", "20", "50", "100", "200", "500"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


# SYNAPSE

def read_synapse(folder):
    wave = measure.read_wave(folder / "synapse.dat", ["difference", "i_out"], scale="v-sweep")
    return wave["difference"], wave["i_out"]


def plot_synapse(runs, path):
    figure, axes = plt.subplots(figsize=(6.0, 4.0))
    for corner, vdd, _, folder in run_folders(runs, "synapse"):
        difference, current = read_synapse(folder)
        axes.plot(difference * 1e3, current * 1e9, color=COLORS.get(corner, "black"),
                  label=f"{corner}, {vdd:.2f} V")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.axvline(0, color="black", linewidth=0.5)
    axes.set_xlabel("syn_in - syn_ref (mV)")
    axes.set_ylabel("output current into vmem (nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders.")
    parser.add_argument("runs", type=Path, help="folder that holds the sweep and synapse runs")
    parser.add_argument("--out", type=Path, default=DOC)
    arguments = parser.parse_args(argv)
    try:
        plot_rate(arguments.runs, arguments.out / "rate_vs_tail.png")
        plot_synapse(arguments.runs, arguments.out / "synapse.png")
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
