"""Writes the synthetic trim cases beside this script (generated files; rerun to remake them)."""

import csv
from pathlib import Path

LEVELS = [1.6 + 0.125 * step for step in range(9)]
HERE = Path(__file__).parent

# cell: (offset V, gain, cubic V/V^3), known answers for the tests
CELLS = {"c00": (0.012, 1.80, 0.0), "c01": (-0.020, 1.72, 0.0), "c02": (0.003, 1.91, 0.0), "c03": (0.0, 1.85, 0.0)}
CUBIC = {"c10": (0.005, 1.80, 0.040)}


def write(name, cells, skip=(), repeat=(), bad=()):
    with open(HERE / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "level_v", "vout_v"])
        for cell, (offset, gain, cubic) in cells.items():
            for level in LEVELS:
                x = level - 2.1
                value = offset + gain * x + cubic * x ** 3
                if (cell, round(level, 4)) in skip:
                    continue
                text = "nan" if (cell, round(level, 4)) in bad else f"{value:.9f}"
                writer.writerow([cell, f"{level:.4f}", text])
                if (cell, round(level, 4)) in repeat:
                    writer.writerow([cell, f"{level:.4f}", text])


write("linear.csv", CELLS)
write("cubic.csv", CUBIC)
write("missing_level.csv", CELLS, skip={("c02", 2.35)})
write("missing_top.csv", CELLS, skip={("c01", 2.6)})
write("repeated_level.csv", CELLS, repeat={("c03", 1.6)})
write("nonfinite_level.csv", CELLS, bad={("c00", 2.1)})
