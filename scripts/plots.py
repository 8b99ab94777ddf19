# ==============================================================================
# plots.py  Datasheet curves from a sign-off run
# ==============================================================================
# Run with a Python that has matplotlib (Debian's python3-matplotlib):
#   /usr/bin/python3 scripts/plots.py build/signoff/radel doc

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
RATES = {"fast": 320e3, "slow": 40e3}
SIZE = (6.4, 3.6)
DPI = 100


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def rows(path, columns):
    table = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}: '{line.strip()}' has {len(fields)} fields, not {columns}")
            table.append([float(field) for field in fields])
    if not table:
        raise ValueError(f"{path}: no data")
    return table


def params(path):
    values = {}
    for name, value in ((line.split() + [""])[:2] for line in open(path)):
        if name and not name.startswith("#"):
            values[name] = float(value)
    return values


def model_runs(run, corner):
    """Run folders of the model bench at one corner, first sample first."""
    folders = sorted(glob.glob(os.path.join(run, "spec", "model", corner + "*")))
    folders = [folder for folder in folders if os.path.isfile(os.path.join(folder, "model.params"))]
    if not folders:
        raise FileNotFoundError(f"no model run at {corner} under {run}")
    return folders


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: written")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def spectrum(run, out):
    folder = os.path.join(model_runs(run, "tt")[0], "model")
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]), sharey=True)
    for axis, mode in zip(axes, ["fast", "slow"]):
        table = rows(os.path.join(folder, f"spectrum_{mode}.dat"), 2)
        count = 2 * (len(table) - 1)
        frequency = [row[0] * RATES[mode] / count / 1e3 for row in table[1:]]
        power = [row[1] for row in table[1:]]
        axis.plot(frequency, power, linewidth=0.6, color=COLOURS["tt"])
        axis.set_title(f"{mode} mode, {RATES[mode] / 1e3:.0f} kS/s, {count} samples")
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylim(-130, 5)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("power (dBFS)")
    save(figure, os.path.join(out, "model_spectrum.png"))


def linearity(run, out):
    folder = os.path.join(model_runs(run, "tt")[0], "model")
    table = rows(os.path.join(folder, "linearity_fast.dat"), 3)
    codes = [row[0] for row in table]
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    axes[0].plot(codes, [row[1] for row in table], linewidth=0.6, color=COLOURS["tt"])
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, [row[2] for row in table], linewidth=0.6, color=COLOURS["tt"])
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("model, fast-mode ramp, tt, mismatch sample 1")
    save(figure, os.path.join(out, "model_linearity.png"))


def agreement(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner in CORNERS:
        table = rows(os.path.join(run, "spec", "agreement", corner, "agreement.txt"), 3)
        levels = [row[0] for row in table]
        axes[0].plot(levels, [row[1] for row in table], "o", markersize=5, fillstyle="none",
                     color=COLOURS[corner], label=f"{corner} transistors")
        axes[0].plot(levels, [row[2] for row in table], "x", markersize=5,
                     color=COLOURS[corner], label=f"{corner} model")
        axes[1].plot(levels, [row[2] - row[1] for row in table], "o-", markersize=3,
                     linewidth=0.8, color=COLOURS[corner], label=corner)
    axes[0].set_xlabel("differential input (V)")
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("differential input (V)")
    axes[1].set_ylabel("model minus transistors (LSB)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, os.path.join(out, "agreement.png"))


def comparator(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    noise = {}
    for corner in CORNERS:
        values = params(os.path.join(model_runs(run, corner)[0], "model.params"))
        for mode, style in (("fast", "o-"), ("slow", "s--")):
            inputs = [values[f"delay_{mode}_{index}_in_v"] * 1e3 for index in range(8)]
            delays = [values[f"delay_{mode}_{index}_s"] * 1e9 for index in range(8)]
            axes[0].semilogx(inputs, delays, style, markersize=3, linewidth=0.8,
                             color=COLOURS[corner], label=f"{corner} {mode}")
        noise[corner] = [values["noise_fast_v"] * 1e6, values["noise_slow_v"] * 1e6]
    axes[0].set_xlabel("differential input (mV)")
    axes[0].set_ylabel("decision time (ns)")
    axes[0].legend(fontsize=7)
    axes[0].grid(True, which="both", linewidth=0.3)

    width = 0.25
    for offset, corner in enumerate(CORNERS):
        positions = [index + (offset - 1) * width for index in range(2)]
        axes[1].bar(positions, noise[corner], width, color=COLOURS[corner], label=corner)
    axes[1].set_xticks([0, 1], ["fast", "slow"])
    axes[1].set_ylabel("input-referred noise (uV rms)")
    axes[1].axhline(600, color="#555555", linewidth=0.8, linestyle=":")
    axes[1].legend(fontsize=7)
    axes[1].grid(True, axis="y", linewidth=0.3)
    save(figure, os.path.join(out, "comparator_corners.png"))


# Shares of each mode's power at tt, from the rows of the run's values.csv
SHARES = [
    ("comparator", "power_{mode}_comparator", "#1f4e9c"),
    ("bias", "power_{mode}_bias", "#2a9d8f"),
    ("switches", "power_{mode}_switch", "#e9c46a"),
    ("VREF", "power_{mode}_reference", "#f4a261"),
    ("DAC drivers", "power_{mode}_dac_vddd", "#8d99ae"),
    ("sequencer", "sequencer_power_{mode}", "#c0392b"),
]


def row_values(run):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            values[(entry["row"], entry["where"])] = float(entry["value"])
    return values


def power(run, out):
    values = row_values(run)
    figure, axis = plt.subplots(figsize=(SIZE[0], SIZE[1] * 0.7))
    for position, mode in enumerate(("fast", "slow")):
        left = 0.0
        for label, row, colour in SHARES:
            key = (row.format(mode=mode), "tt")
            if key not in values:
                raise KeyError(f"no row {key[0]} at tt in {run}")
            axis.barh(position, values[key], left=left, color=colour,
                      label=label if position == 0 else None)
            left += values[key]
        axis.text(left + 0.3, position, f"{left:.1f} uW", va="center", fontsize=8)
    axis.set_xlim(0, axis.get_xlim()[1] * 1.15)
    axis.set_yticks([0, 1], ["fast, 320 kS/s", "slow, 40 kS/s"])
    axis.invert_yaxis()
    axis.set_xlabel("power at tt (uW)")
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    axis.grid(True, axis="x", linewidth=0.3)
    save(figure, os.path.join(out, "power_breakdown.png"))


def main(run, out):
    spectrum(run, out)
    linearity(run, out)
    agreement(run, out)
    comparator(run, out)
    power(run, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
