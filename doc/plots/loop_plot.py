"""DM and CM phase margin of the readout's loops by gain code, from the loop bench's runs.

Writes doc/plots/loop_margins.png (make datasheet-plots).
"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

LINE = re.compile(r"^code (\d+): dm (\S+) deg at (\S+) MHz.*? cm (\S+) deg at (\S+) MHz", re.M)


def margins(log):
    """Code, DM margin, DM crossover, CM margin, CM crossover; all 16 codes must be there."""
    rows = [(int(code), *map(float, rest)) for code, *rest in LINE.findall(runs.text(log))]
    if sorted(row[0] for row in rows) != list(range(16)):
        raise runs.RunError(f"{log}: {len(rows)} of the 16 codes printed")
    return sorted(rows)


def main(out=None):
    found = runs.folders("loop", out)
    netlist = runs.netlist("loop", out)
    figure, axes = plt.subplots(figsize=(7.5, 5))
    for corner, folder in found.items():
        rows = margins(folder / "run.log")
        codes = [row[0] for row in rows]
        line, = axes.plot(codes, [row[1] for row in rows], "o-", ms=4, label=f"DM, {corner}")
        axes.plot(codes, [row[3] for row in rows], "s--", ms=4, color=line.get_color(), mfc="none", label=f"CM, {corner}")
    axes.axhline(60, color="grey", lw=0.8, ls=":")
    axes.axhline(45, color="red", lw=0.8, ls=":")
    axes.text(15.2, 60.3, "60 (own row, DM)", fontsize=7, ha="right", va="bottom")
    axes.text(15.2, 45.3, "45 (limit, DM and CM)", fontsize=7, ha="right", va="bottom")
    axes.set_xlim(-0.5, 15.5)
    axes.set_ylim(40, max(75, axes.get_ylim()[1]))
    axes.set_xlabel("GTRIM code (Rf = 18 kohm + 600 ohm per LSB)")
    axes.set_ylabel("phase margin, deg")
    axes.set_title(f"readout loop margins by code, loop bench, {netlist}\n"
                   f"signoff sim loop --corner {','.join(found)} (make datasheet-plots)", fontsize=9)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(runs.ROOT / "doc/plots/loop_margins.png", dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:2])
