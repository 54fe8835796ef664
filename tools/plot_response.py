import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LEVELS_MV = (100, 350, 600)


def read_response(path):
    """Frequency and the far and near cells' gain in dB, as the bandwidth bench's wrdata writes them."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")
    if rows.shape[1] != 4 or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        sys.exit(f"{path}: expected columns of frequency, far dB, frequency, near dB, found {rows.shape}")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_response.py BANDWIDTH_RUN_FOLDER PNG LABEL")
    folder = Path(sys.argv[1])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for level in LEVELS_MV:
        frequency, far, near = read_response(folder / f"response_{level}.txt")
        line, = axes.semilogx(frequency, far - far[0], linewidth=0.9, label=f"cell 15, {level / 1000:.2f} V")
        axes.semilogx(frequency, near - near[0], linewidth=0.6, linestyle="--", color=line.get_color(),
                      label=f"cell 0, {level / 1000:.2f} V")
    axes.axhline(-3, color="gray", linewidth=0.5)
    axes.set_xlim(1e7, frequency[-1])
    axes.set_ylim(-12, 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("held node against DC (dB)")
    axes.set_title(f"Tracking response of the near and far cells\n{sys.argv[3]}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
