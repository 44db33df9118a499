"""Plots the pattern read back at tt from a finished pattern run (make plots).

Writes doc/plots/pattern_tt.png: each cell's readout, scaled by the run's one offset and gain,
against its hold voltage, in scan order.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import pattern  # noqa: E402


def main(folder):
    folder = Path(folder)
    vdda, vddd = pattern._supplies(folder / "run.log")
    grid = pattern.read_grid(folder / "pattern.dat")
    cells = pattern.read_cells(folder / "run.log")
    start = pattern.read_start(folder / "run.log")
    errors, worst, report, readings = pattern.judge(grid, cells, vdda, vddd, {0, 2, 3}, start)
    slots, _ = pattern.find_slots(grid, vdda, start)
    keys = [(channel, column) for _, channel, column in slots]
    held = np.array([cells[key][0] for key in keys])
    read = np.array([readings[key] for key in keys])
    gain, offset = np.polyfit(held, read, 1)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(held * 1e3, "o", mfc="none", label="held in the cell (written)")
    axes[0].plot((read - offset) / gain * 1e3, "x", label="read back, one offset and gain")
    axes[0].set_ylabel("differential, mV")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"illstore pattern at tt, drawn slices extracted: {errors} cells wrong, worst {worst:.3f}% FS",
                      fontsize=10)
    axes[1].plot(((read - offset) / gain - held) * 1e3, ".")
    axes[1].axhline(10, color="grey", lw=0.5)
    axes[1].axhline(-10, color="grey", lw=0.5)
    axes[1].set_ylabel("error, mV")
    axes[1].set_xlabel("slot (channel 0 to 3, 16 cells each, oldest first)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/pattern_tt.png", dpi=80)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/illstore.sim.pattern/spec/pattern/tt")
