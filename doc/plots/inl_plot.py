"""INL after trim by cell: the transistors' against the model's on the slice's four cells, by corner,
and the model's 64 cells at tt.

Writes doc/plots/inl_cells.png (make datasheet-plots) from the model bench's runs and the
linearity table that make model-linearity writes from the tt run's parameters.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

LIMIT_PCT = 0.4
AGREEMENT_PCT = 0.1
CELL = re.compile(r"^c(\d): .*INL model (\S+) % FS, transistors (\S+) % FS", re.M)
AGAINST = re.compile(r"^model against the (\S+) slice at gain code (\d+)", re.M)


def slice_cells(log):
    """Model and transistor INL of cells 0 to 3, and the netlist and code the bench names."""
    source = runs.text(log)
    cells = {int(cell): (float(model), float(transistors)) for cell, model, transistors in CELL.findall(source)}
    against = AGAINST.search(source)
    if sorted(cells) != [0, 1, 2, 3] or not against:
        raise runs.RunError(f"{log}: per-cell lines or the netlist line missing")
    return cells, against.group(1), int(against.group(2))


def population(path):
    try:
        with open(path, newline="") as handle:
            rows = [(row["cell"], float(row["inl_pct_fs"])) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError) as error:
        raise runs.RunError(f"{path}: unreadable ({error})") from None
    if len(rows) != 64:
        raise runs.RunError(f"{path}: {len(rows)} cells, not 64")
    return rows


def main(out=None, table=None):
    found = runs.folders("model", out)
    table = Path(table) if table else runs.RUNS / "model/linearity_tt.csv"
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 5), gridspec_kw={"width_ratios": [3, 2]})
    netlists = set()
    for index, (corner, folder) in enumerate(found.items()):
        cells, netlist, code = slice_cells(folder / "command.log")
        netlists.add(netlist)
        x = np.arange(4) + (index - 2) * 0.12
        line, = left.plot(x, [cells[c][1] for c in range(4)], "o", ms=5, label=f"{corner} transistors (code {code})")
        left.plot(x, [cells[c][0] for c in range(4)], "^", ms=5, mfc="none", color=line.get_color(), label=f"{corner} model")
    left.axhline(LIMIT_PCT, color="red", lw=0.8, ls=":")
    left.text(3.4, LIMIT_PCT - 0.02, "limit 0.4", fontsize=7, ha="right", va="top")
    left.set_xticks(range(4), [f"cell {c}" for c in range(4)])
    left.set_ylim(0, 0.45)
    left.set_ylabel("INL after offset and gain trim, % FS")
    left.set_title(f"slice's four cells, {'/'.join(sorted(netlists))} slice\nmodel bench, agreement limit {AGREEMENT_PCT} % FS", fontsize=8)
    left.legend(fontsize=6, ncol=2, loc="upper left")
    left.grid(alpha=0.3)

    rows = population(table)
    if "tt" not in found:
        raise runs.RunError("no tt run of the model bench, whose parameters the 64 cells use")
    code = runs.number(r'"gain_code": (\d+)', runs.text(found["tt"] / "model_params.json"), "tt parameters")
    right.plot(range(64), [value for _, value in rows], ".", ms=4)
    for channel in range(1, 4):
        right.axvline(16 * channel - 0.5, color="grey", lw=0.5)
    right.axhline(LIMIT_PCT, color="red", lw=0.8, ls=":")
    right.set_ylim(0, 0.45)
    right.set_xlabel("cell (channel 0 to 3, 16 columns each)")
    right.set_title(f"model, 64 cells at tt, code {code:.0f}, 41 levels\nmodel linearity, tt run's parameters", fontsize=8)
    right.grid(alpha=0.3)
    figure.suptitle(f"INL after trim by cell: signoff sim model --corner {','.join(found)} (make datasheet-plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(runs.ROOT / "doc/plots/inl_cells.png", dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
