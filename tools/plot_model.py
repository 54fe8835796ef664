import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import inl_profile, read_codes  # noqa: E402

TARGET_SLOPE = 0.55e6


def read_levels(path):
    levels = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] != "dc":
            sys.exit(f"{path}: not a DC stimulus line: {line!r}")
        levels.append(float(words[1]))
    return np.array(levels)


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2:
            parameters[words[0]] = float(words[1])
    return parameters


def plot_inl(folder, output, label):
    levels = read_levels(folder / "calibrated.stimulus")
    result = read_codes(folder / "calibrated.codes", events=len(levels))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for cell in range(result.codes.shape[1]):
        steps, inl = inl_profile(levels, result.codes[:, cell])
        axes.plot(steps, inl, linewidth=0.7)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title(f"Model INL of the 16 cells, 0.1 to 0.6 V, trim {result.trim} ({label})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_slope(folder, output, label):
    parameters = read_parameters(folder / "parameters.txt")
    names = ["units_n0", "ramp_unit_current_a", "ramp_capacitance_f"] + [f"ramp_bit_current_a_{bit}" for bit in range(5)]
    missing = [name for name in names if name not in parameters]
    if missing:
        sys.exit(f"{folder / 'parameters.txt'}: missing {', '.join(missing)}")
    trims = np.arange(32)
    currents = parameters["units_n0"] * parameters["ramp_unit_current_a"] + sum(
        ((trims >> bit) & 1) * parameters[f"ramp_bit_current_a_{bit}"] for bit in range(5))
    slope = currents / parameters["ramp_capacitance_f"] / TARGET_SLOPE * 100
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(trims, slope, "o-", markersize=3)
    axes.axhline(100, color="gray", linewidth=0.5)
    axes.set_xlabel("TRIM")
    axes.set_ylabel("slope against 0.55 V/us (%)")
    axes.set_title(f"Ramp slope against TRIM, from the characterisation ({label})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_model.py MODEL_RUN_FOLDER INL_PNG SLOPE_PNG LABEL")
    folder = Path(sys.argv[1])
    plot_inl(folder, sys.argv[2], sys.argv[4])
    plot_slope(folder, sys.argv[3], sys.argv[4])


if __name__ == "__main__":
    main()
