import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SUPPLIES = ("1.08", "1.2", "1.32")
STYLE = {"1.08": ":", "1.2": "-", "1.32": "--"}
COLOUR = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return path.read_text()


def save(figure, folder, name, source):
    path = Path(folder) / name
    figure.savefig(path, dpi=80, metadata={"Description": f"made by scripts/plots.py from {source}"})
    plt.close(figure)
    print(f"{path}: from {source}")


# trimmed error against temperature, from each corner's trimmed run
def trimmed_points(text):
    points = re.findall(r"^(-?\d+) C, ([\d.]+) V: code (\d+)\nerror_c = (-?[\d.]+)$", text, re.M)
    if len(points) != 15:
        raise SystemExit(f"plots: a trimmed run printed {len(points)} points, not 15")
    return [(int(temp), vdd, int(code), float(error)) for temp, vdd, code, error in points]


def plot_trimmed(runs, folder):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = trimmed_points(read(runs / "spec/trimmed" / corner / "command.log"))
        for vdd in SUPPLIES:
            line = sorted((temp, error) for temp, supply, _, error in points if supply == vdd)
            axes.plot(*zip(*line), STYLE[vdd], color=COLOUR[corner], marker="o", markersize=3,
                      label=f"{corner}, {vdd} V")
    for limit in (-2, 2):
        axes.axhline(limit, color="black", linewidth=0.8)
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("trimmed reading error (C)")
    axes.set_ylim(-2.5, 2.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    figure.tight_layout()
    save(figure, folder, "trimmed_error.png", "the trimmed runs of the three corners")


# mismatch spread before and after the trim, from the core_mismatch samples
def mismatch_sample(text):
    untrimmed = re.findall(r"^untrimmed_c = (-?[\d.]+)$", text, re.M)
    trimmed = re.findall(r"^error_c = (-?[\d.]+)$", text, re.M)
    if len(untrimmed) != 1 or len(trimmed) != 3:
        raise SystemExit("plots: a core_mismatch sample printed no untrimmed reading or not three errors")
    return float(untrimmed[0]), [float(error) for error in trimmed]


def plot_mismatch(runs, folder):
    samples = sorted((runs / "spec/core_mismatch").glob("typical_sample_*"))
    if not samples:
        raise SystemExit("plots: no core_mismatch samples")
    untrimmed = []
    trimmed = {-40: [], 27: [], 125: []}
    for sample in samples:
        before, after = mismatch_sample(read(sample / "command.log"))
        untrimmed.append(before)
        for temp, error in zip(trimmed, after):
            trimmed[temp].append(error)
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3))
    left.hist(untrimmed, bins=12, color="tab:gray")
    left.set_xlabel("untrimmed error at 27 C (C)")
    left.set_ylabel("samples")
    for temp, errors in trimmed.items():
        right.hist(errors, bins=[x / 2 - 0.25 for x in range(-8, 9)], histtype="step", linewidth=1.5,
                   label=f"{temp} C")
    for limit in (-3.5, 3.5):
        right.axvline(limit, color="black", linewidth=0.8)
    right.set_xlabel("error after the 27 C trim (C)")
    right.legend(fontsize=7)
    figure.suptitle(f"{len(samples)} fixed-seed mismatch samples at typical", fontsize=9)
    figure.tight_layout()
    save(figure, folder, "mismatch.png", f"the {len(samples)} core_mismatch samples")


# the model's DNL and INL with the extracted array
def linearity_table(text):
    rows = list(csv.DictReader(text.splitlines()))
    if len(rows) != 1022 or not {"code", "dnl_lsb", "inl_lsb"} <= set(rows[0]):
        raise SystemExit("plots: the linearity table does not hold code, dnl_lsb and inl_lsb for codes 1 to 1022")
    return [(int(row["code"]), float(row["dnl_lsb"]), float(row["inl_lsb"])) for row in rows]


def plot_linearity(runs, folder):
    table = linearity_table(read(runs / "spec/linearity/typical/linearity.csv"))
    codes, dnl, inl = zip(*table)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    top.plot(codes, dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, linewidth=0.6, color="tab:orange")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, folder, "linearity.png", "the linearity run at typical (model, extracted array)")


# start-up along the 100 us ramp at the slowest corner
def plot_startup(runs, folder):
    # signoff run names the folder by -40, signoff sim by -40.0
    found = sorted((runs / "spec/startup").glob("slow_cold_temp_-40*/startup_waveform.txt"))
    if len(found) != 1:
        raise SystemExit("plots: no single start-up waveform at slow_cold, -40 C")
    rows = [line.split() for line in read(found[0]).splitlines() if line.strip()]
    if len(rows) < 100 or any(len(row) != 4 for row in rows):
        raise SystemExit("plots: the start-up waveform is not time, vdd, vptat and ready")
    time, vdd, vptat, ready = zip(*[[float(value) for value in row] for row in rows])
    figure, axes = plt.subplots(figsize=(6, 3))
    microseconds = [t * 1e6 for t in time]
    axes.plot(microseconds, vdd, label="vdd")
    axes.plot(microseconds, ready, label="ready", linewidth=0.8)
    axes.plot(microseconds, vptat, label="V_PTAT")
    axes.axvline(100, color="black", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, folder, "startup.png", "the startup run at slow_cold, -40 C")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py SIGNOFF_FOLDER OUTPUT_FOLDER")
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    plot_trimmed(runs, folder)
    plot_mismatch(runs, folder)
    plot_linearity(runs, folder)
    plot_startup(runs, folder)


if __name__ == "__main__":
    main()
