"""Judges the whole-macro pattern run: which cells were read back wrong.

The deck leaves two things in its run folder: pattern.dat (wrdata on a 1 ns grid, with the
differential output, the select lines at VDDA level, END and the exported pointer at logic
level), and in run.log one line a cell, `cell C K HOLD_V SOURCE_V`: the differential hold voltage
just before the scan and the bench source at the cell's last sampling instant, and a line
`judged from T`: the end of the reset sequence. Power-up and reset, during which END is high by
design and the outputs are not yet defined, are not judged.

A slot starts at the rising edge of its select. The SAR takes the output 400 ns later. A cell is
read wrong when, after one offset and gain fitted over all 64 cells, its reading lies more than 1% of
the 1.0 V span from its hold voltage. On the channels whose input is flat at the sampling instant,
a hold more than 1% of the span from the source counts as written wrong. A slot out of order
(against the pointer that the macro exports), a slot with two row or two column selects high, a
missing slot and a missing, early or repeated END each count as one error.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SPAN_V = 1.0
VREF_V = 2.1
LIMIT_V = 0.01 * SPAN_V
SAMPLE_DELAY_S = 400e-9
CHANNELS, COLUMNS = 4, 16


class PatternError(ValueError):
    """A run that can't be judged."""


def read_grid(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise PatternError(f"no output grid: {error}") from None
    names = lines[0].split()
    if not names or names[0] != "time":
        raise PatternError(f"{path}: the first line is not a header starting with time")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise PatternError(f"{path}: an unreadable number") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 10:
        raise PatternError(f"{path}: {values.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(values)):
        raise PatternError(f"{path}: a non-finite value")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def read_cells(path):
    """(channel, column): (hold voltage, source voltage at the sampling instant) from run.log."""
    cells = {}
    for line in Path(path).read_text(errors="replace").split("\n"):
        match = re.match(r"\s*cell\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            hold, source = float(match[3]), float(match[4])
            if not (math.isfinite(hold) and math.isfinite(source)):
                raise PatternError(f"cell {match[1]} {match[2]}: a non-finite value")
            cells[int(match[1]), int(match[2])] = (hold, source)
    missing = [(c, k) for c in range(CHANNELS) for k in range(COLUMNS) if (c, k) not in cells]
    if missing:
        raise PatternError(f"no hold voltage for {len(missing)} cells, the first ({missing[0][0]}, {missing[0][1]})")
    return cells


def read_start(path):
    """The time from which the run is judged, as the deck prints it."""
    found = re.findall(r"(?m)^judged from (\S+)\s*$", Path(path).read_text(errors="replace"))
    if len(found) != 1:
        raise PatternError("the deck did not print once the time from which the run is judged")
    return float(found[0])


def find_slots(grid, vdda, start=0.0):
    """Each slot's start, channel and column, and the count of instants with two selects high."""
    keep = grid["time"] >= start
    grid = {name: values[keep] for name, values in grid.items()}
    time = grid["time"]
    rows = np.array([grid[f"rsel{c}"] > vdda / 2 for c in range(CHANNELS)])
    columns = np.array([grid[f"csel{k}"] > vdda / 2 for k in range(COLUMNS)])
    clashes = int(np.sum((rows.sum(axis=0) > 1) | (columns.sum(axis=0) > 1)))
    selected = (rows.sum(axis=0) == 1) & (columns.sum(axis=0) == 1)
    slots = []
    for index in np.flatnonzero(selected[1:] & ~selected[:-1]) + 1:
        slots.append((float(time[index]), int(np.argmax(rows[:, index])), int(np.argmax(columns[:, index]))))
    changes = np.flatnonzero(np.any(rows[:, 1:] != rows[:, :-1], axis=0) | np.any(columns[:, 1:] != columns[:, :-1], axis=0))
    # a select moving straight from one cell to another with no gap is a slot too
    for index in changes + 1:
        if selected[index] and selected[index - 1]:
            slots.append((float(time[index]), int(np.argmax(rows[:, index])), int(np.argmax(columns[:, index]))))
    return sorted(slots), clashes


def sample(grid, name, when):
    time = grid["time"]
    if not time[0] <= when <= time[-1]:
        raise PatternError(f"{name} is wanted at {when * 1e6:.3f} us, outside the run")
    return float(np.interp(when, time, grid[name]))


def judge(grid, cells, vdda, vddd, settled, start=0.0):
    """The count of errors and a report of each."""
    report, errors = [], 0
    slots, clashes = find_slots(grid, vdda, start)
    if clashes:
        errors += 1
        report.append(f"two selects high at once at {clashes} grid points")
    if not slots:
        raise PatternError("no slot was selected: the scan never ran")
    pointer = sum(int(sample(grid, f"ptr{bit}", slots[0][0]) > vddd / 2) << bit for bit in range(4))
    report.append(f"pointer = {pointer}")

    # order
    expected = [(step // COLUMNS, (pointer + step) % COLUMNS) for step in range(CHANNELS * COLUMNS)]
    found = [(channel, column) for _, channel, column in slots]
    if len(found) != len(expected):
        errors += abs(len(expected) - len(found))
        report.append(f"{len(found)} slots, not {len(expected)}")
    wrong_order = sum(1 for step, cell in enumerate(found[:len(expected)]) if cell != expected[step])
    errors += wrong_order
    if wrong_order:
        report.append(f"{wrong_order} slots out of order")

    # readings against hold voltages, one offset and gain over all
    readings = {}
    for begin, channel, column in slots:
        readings.setdefault((channel, column), sample(grid, "vdiff", begin + SAMPLE_DELAY_S))
    keys = sorted(readings)
    held = np.array([cells[key][0] for key in keys])
    read = np.array([readings[key] for key in keys])
    if np.ptp(held) < 0.1 * SPAN_V:
        raise PatternError("the written pattern spans less than 10% of full scale: it can't set a gain")
    gain, offset = np.polyfit(held, read, 1)
    residual = (read - (offset + gain * held)) / gain
    for key, error in zip(keys, residual):
        if abs(error) > LIMIT_V:
            errors += 1
            report.append(f"cell {key[0]} {key[1]} read {1e3 * error:+.2f} mV from its hold")
    report.append(f"gain = {gain:.4f}, offset = {offset * 1e3:.2f} mV")

    # writing, where the input was flat at the sampling instant
    for (channel, column), (hold, source) in sorted(cells.items()):
        if channel in settled and abs(hold - (source - VREF_V)) > LIMIT_V:
            errors += 1
            report.append(f"cell {channel} {column} held {1e3 * (hold - source + VREF_V):+.2f} mV from its input")

    # END: one pulse, after the last slot's sample
    end = grid["endout"] > vddd / 2
    rises = grid["time"][np.flatnonzero(end[1:] & ~end[:-1]) + 1]
    rises = rises[rises >= start]
    last = slots[-1][0] + SAMPLE_DELAY_S
    if len(rises) != 1 or rises[0] < last:
        errors += 1
        report.append(f"END rose {len(rises)} times, first at {rises[0] * 1e6 if len(rises) else float('nan'):.3f} us")
    worst = float(np.max(np.abs(residual))) / SPAN_V * 100
    return errors, worst, report, readings


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--settled", default="0,2,3", help="channels whose input is flat when sampled")
    parser.add_argument("--show", help="a finished run folder: print the pattern read back")
    options = parser.parse_args(arguments)
    folder = Path(options.show or os.environ.get("SIGNOFF_DIR", "."))
    vdda = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    if options.show:
        vdda, vddd = _supplies(folder / "run.log")
    try:
        if not (math.isfinite(vdda) and math.isfinite(vddd)):
            raise PatternError("SIGNOFF_VDD and SIGNOFF_VDDD are not set")
        settled = {int(word) for word in options.settled.split(",") if word}
        errors, worst, report, readings = judge(read_grid(folder / "pattern.dat"), read_cells(folder / "run.log"), vdda, vddd,
                                                settled, read_start(folder / "run.log"))
    except (PatternError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line.replace(" = ", " is "))
    if options.show:
        for (channel, column), value in sorted(readings.items()):
            print(f"channel {channel} column {column:2d}: {value * 1e3:+9.2f} mV")
    print(f"errors = {errors}")
    print(f"worst_pct_fs = {worst:.4f}")
    return 0


def _supplies(log):
    text = Path(log).read_text(errors="replace")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(vdda|vddd)_v\s*=\s*(\S+)", text)}
    return found.get("vdda", math.nan), found.get("vddd", math.nan)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
