"""Per-sample offset and gain of one cell, from the runs of the model_mismatch bench."""

import csv
import math
import re
from pathlib import Path

FIGURES = ("cell_offset_v", "cell_gain", "cell_square_per_v")
COLUMNS = ("sample", *FIGURES)


class MismatchError(ValueError):
    """Mismatch runs or a mismatch table the model cannot use."""


def _figure(text, name, log):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise MismatchError(f"{log}: expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MismatchError(f"{log}: unreadable {name} {found[0]!r}") from None
    if not math.isfinite(value):
        raise MismatchError(f"{log}: {name} is {value}")
    return value


def collect(runs, corner, samples):
    """Rows (sample, offset, gain, square) from each sample's run.log; every sample must be there."""
    runs = Path(runs)
    rows = []
    for sample in range(1, samples + 1):
        log = runs / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise MismatchError(f"{log}: missing (sample {sample} of {samples})")
        text = log.read_text(errors="replace")
        rows.append((sample, *(_figure(text, name, log) for name in FIGURES)))
    extra = sorted(path.name for path in runs.glob(f"{corner}_sample_*") if int(path.name.rsplit("_", 1)[1]) > samples)
    if extra:
        raise MismatchError(f"{runs}: runs beyond the {samples} samples asked for: {', '.join(extra)}")
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for sample, *values in rows:
            writer.writerow([sample, *(f"{value:.7g}" for value in values)])


def read_table(path):
    """Offsets and gains by sample; at least three samples, all finite, every gain positive."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no mismatch table (make model-mismatch writes it)")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MismatchError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    offsets, gains = [], []
    for number, row in enumerate(rows, start=2):
        try:
            offset, gain = float(row["cell_offset_v"]), float(row["cell_gain"])
        except (TypeError, ValueError):
            raise MismatchError(f"{path} line {number}: unreadable row {row}") from None
        if not (math.isfinite(offset) and math.isfinite(gain) and gain > 0):
            raise MismatchError(f"{path} line {number}: offset {offset} V, gain {gain}")
        offsets.append(offset)
        gains.append(gain)
    if len(rows) < 3:
        raise MismatchError(f"{path}: {len(rows)} samples give no spread; three at least")
    return offsets, gains
