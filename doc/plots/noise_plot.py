"""The noise estimate's parts by corner: sampled kT/C against the read path at codes 0, 8 and 15.

Writes doc/plots/noise_breakdown.png (make datasheet-plots).
"""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

LIMIT_UV = 300
CODES = (0, 8, 15)


def parts(log):
    """hold_in_uv, the read path at each code and the bench's figure, all input-referred uV rms."""
    source = runs.text(log)
    hold = runs.number(r"^hold_in_uv = (\S+)", source, log)
    read = {code: runs.number(rf"^code {code}: read (\S+) uV", source, log) for code in CODES}
    total = runs.number(r"^vn_in_uv = (\S+)", source, log)
    return hold, read, total


def main(out=None):
    found = runs.folders("noise", out)
    netlist = runs.netlist("noise", out)
    figure, axes = plt.subplots(figsize=(7.5, 5))
    width = 0.16
    names = ["sampled kT/C (both halves)"] + [f"read path, code {code}" for code in CODES] + ["estimate (largest total)"]
    colours = ["#1f77b4", "#ffbb78", "#ff7f0e", "#d62728", "#555555"]
    for index, (corner, folder) in enumerate(found.items()):
        hold, read, total = parts(folder / "run.log")
        values = [hold, *(read[code] for code in CODES), total]
        for part, value in enumerate(values):
            axes.bar(index + (part - 2) * width, value, width, color=colours[part], label=names[part] if index == 0 else None)
        axes.text(index + 2 * width, total + 4, f"{total:.0f}", ha="center", fontsize=7)
    axes.axhline(LIMIT_UV, color="red", lw=0.8, ls=":")
    axes.text(len(found) - 0.5, LIMIT_UV + 4, "limit 300", fontsize=7, ha="right")
    axes.set_xticks(np.arange(len(found)), list(found))
    axes.set_ylim(0, LIMIT_UV * 1.25)
    axes.set_ylabel("input-referred noise, uV rms (estimate from .noise)")
    axes.set_title(f"noise estimate by part, noise bench, {netlist}; parts add in power\n"
                   f"signoff sim noise --corner {','.join(found)} (make datasheet-plots)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    figure.tight_layout()
    figure.savefig(runs.ROOT / "doc/plots/noise_breakdown.png", dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:2])
