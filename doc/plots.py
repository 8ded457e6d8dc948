#!/usr/bin/env python3
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf.measure import buffer_impedance, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
STYLES = {"high": "-", "low": "--"}


def run_file(runs, bench, corner, name):
    path = runs / f"{corner}_{bench}" / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run make datasheet")
    return read_wrdata(path)


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def plot_zt(runs, out):
    fig, axes = figure()
    for corner in CORNERS:
        for name in ("high", "low"):
            data = run_file(runs, "zt", corner, f"zt_{name}.dat")
            axes.semilogx(data["frequency"].real, 20 * np.log10(np.abs(data["zt"])),
                          STYLES[name], color=COLOURS[corner], label=f"{corner}, {name} range")
    axes.set_xlim(1e2, 1e8)
    axes.set_ylim(10, 70)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_zin(runs, out):
    fig, axes = figure()
    for corner in CORNERS:
        data = run_file(runs, "zin", corner, "zin.dat")
        frequency = data["frequency"].real
        shown = frequency >= 1e6
        impedance = np.abs(buffer_impedance(frequency, data["zin"]))
        axes.semilogx(frequency[shown], impedance[shown], color=COLOURS[corner], label=corner)
    axes.axhline(50, color="grey", linestyle=":", label="limit to 150 MHz")
    axes.axvline(150e6, color="grey", linestyle=":")
    axes.set_xlim(1e6, 3e8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential input impedance (Ohm)")
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_im3(table, out):
    rows = list(csv.DictReader(table.open()))
    if not rows:
        raise SystemExit(f"error: {table} holds no rows")
    fig, axes = figure()
    for corner in CORNERS:
        for name in ("high", "low"):
            model = sorted((float(row["tone_ua"]), float(row["im3_db"])) for row in rows
                           if row["corner"] == corner and row["range"] == name and row["source"] == "model")
            points = [(float(row["tone_ua"]), float(row["im3_db"])) for row in rows
                      if row["corner"] == corner and row["range"] == name and row["source"] != "model"]
            if model:
                axes.semilogx(*zip(*model), STYLES[name], color=COLOURS[corner], label=f"{corner}, {name}, model")
            if points:
                axes.semilogx(*zip(*points), "o" if name == "high" else "s", color=COLOURS[corner],
                              fillstyle="none", label=f"{corner}, {name}, transistors")
    axes.axhline(60, color="grey", linestyle=":")
    axes.set_xlabel("amplitude of each tone (uA peak)")
    axes.set_ylabel("IM3 below one tone (dB)")
    axes.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs of make datasheet and make sweeps")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--im3", type=pathlib.Path, default=ROOT / "doc" / "runs" / "im3_sweep.csv")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    plot_zt(arguments.runs, arguments.out / "zt.png")
    plot_zin(arguments.runs, arguments.out / "zin.png")
    plot_im3(arguments.im3, arguments.out / "im3.png")


if __name__ == "__main__":
    main()
