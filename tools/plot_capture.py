import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SINE_FREQUENCY = 250e6


def main(run_folder, image, view="array extracted"):
    path = Path(run_folder) / "capture.csv"
    lines = path.read_text().splitlines()
    words = lines[0].split()
    fit = {words[i]: float(words[i + 1]) for i in range(2, len(words) - 1, 2)}
    data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    if data.shape != (16, 5):
        sys.exit(f"{path}: expected 16 rows of 5 columns")
    cells, corrected, time_offsets = data[:, 0], data[:, 3], data[:, 4] * 1e-12

    # each code at the time that the time-base calibration found for its cell
    positions = cells + time_offsets / fit["step"]

    fine = np.linspace(0, 15, 400)
    curve = fit["offset"] + fit["amplitude"] * np.sin(2 * np.pi * SINE_FREQUENCY * fit["step"] * fine + fit["phase"])
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(fine, curve, color="0.6", label="fitted sine")
    corrections = "pedestals and time base corrected" if np.any(time_offsets) else "pedestals subtracted"
    axes.plot(positions, corrected, "o", color="C0", label=f"codes, {corrections}")
    axes.set_xlabel("cell")
    axes.set_ylabel("code")
    axes.set_title(f"250 MHz sine, tt, {view}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)
    print(f"wrote {image}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_capture.py RUN_FOLDER IMAGE [VIEW]")
    main(*sys.argv[1:])
