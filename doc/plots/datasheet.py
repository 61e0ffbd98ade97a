"""Datasheet plots from the response runs of `make datasheet` and the model's
tables of `make sweeps`.

Usage: python3 doc/plots/datasheet.py RUNS SWEEPS FIGURES
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import ScalarFormatter

CORNERS = ["ss_cold", "tt", "ff_hot"]
RANGES = {"100k": 100e3, "400k": 400e3}


def table(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.lstrip().startswith("#"):
                rows.append([float(word) for word in line.split()])
    if not rows:
        raise SystemExit(f"{path} holds no data")
    return rows


def run_file(runs, corner, name):
    path = os.path.join(runs, "spec", "response", corner, name)
    if not os.path.exists(path):
        raise SystemExit(f"missing run output {path}: run make datasheet")
    return path


def response(runs, figures):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for range_name in RANGES:
        for corner in CORNERS:
            rows = table(run_file(runs, corner, f"response_{range_name}.txt"))
            axes.semilogx([row[0] for row in rows], [row[1] for row in rows],
                          label=f"{range_name}, {corner}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(-60, 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("Response at the tuned VC1 (extracted lpf_rmos, schematic rest)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(figures, "response.png"))


def tuning(runs, figures):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for range_name, f0 in RANGES.items():
        for corner in CORNERS:
            rows = table(run_file(runs, corner, f"f3db_vc1_{range_name}.txt"))
            axes.plot([row[0] for row in rows], [row[1] / 1e3 for row in rows],
                      marker=".", label=f"{range_name}, {corner}")
        axes.axhline(f0 / 1e3, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VC1 (V)")
    axes.set_ylabel("-3 dB frequency (kHz)")
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.tick_params(axis="y", which="minor", labelsize=7)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("-3 dB frequency against VC1 (extracted lpf_rmos, schematic rest)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(figures, "f3db_vc1.png"))


def sweep_file(sweeps, corner, name):
    path = os.path.join(sweeps, corner, name)
    if not os.path.exists(path):
        raise SystemExit(f"missing model table {path}: run make sweeps")
    return path


def distortion(sweeps, figures):
    figure, (by_vc1, by_amplitude) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for range_name in RANGES:
        for corner in CORNERS:
            label = f"{range_name}, {corner}"
            rows = table(sweep_file(sweeps, corner, f"thd_vc1_{range_name}.txt"))
            rows.sort()
            by_vc1.plot([row[0] for row in rows], [row[1] for row in rows], marker=".", label=label)
            rows = table(sweep_file(sweeps, corner, f"thd_amplitude_{range_name}.txt"))
            rows.sort()
            by_amplitude.plot([row[0] for row in rows], [row[1] for row in rows], marker=".", label=label)
    by_vc1.set_xlabel("VC1 (V)")
    by_vc1.set_title("THD at 0.8 Vpp, tone at f0/10 (model)", fontsize=9)
    by_amplitude.set_xlabel("Amplitude (Vpp differential)")
    by_amplitude.set_title("THD at the tuned VC1, tone at f0/10 (model)", fontsize=9)
    for axes in (by_vc1, by_amplitude):
        axes.set_ylabel("THD (dB)")
        axes.grid(True, alpha=0.3)
    by_amplitude.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(figures, "thd_model.png"))


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    runs, sweeps, figures = sys.argv[1:]
    os.makedirs(figures, exist_ok=True)
    response(runs, figures)
    tuning(runs, figures)
    distortion(sweeps, figures)


if __name__ == "__main__":
    main()
