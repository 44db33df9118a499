"""Production trim of illstore.

The tester writes nine DC levels from 1.6 V to 2.6 V into every cell, reads each back through the
readout at a known gain code, and hands the readings over as CSV rows `cell,level_v,vout_v`
(vout_v is the differential output in volts, as the SAR converts it). From these we pick the
global gain code and fit each cell's offset and gain for digital correction after the ADC.
"""

import csv
import dataclasses
import math

import numpy as np

# DC levels, in volts at VIN
LEVELS = tuple(round(1.6 + 0.125 * step, 4) for step in range(9))
MID_LEVEL = 2.1
SPAN_V = 1.0

# The SAR's differential input range is +-1.2 V; the chosen code must keep every cell 5% inside it.
SAR_FULL_SCALE_V = 1.2
CLIP_MARGIN = 0.95


class TrimError(ValueError):
    """Readings the procedure cannot use."""


def code_gain(code):
    """Designed closed-loop gain Rf/Rin of a GTRIM code: Rf = 18 kohm + 600 ohm per LSB over Rin = 10 kohm."""
    if not 0 <= code <= 15:
        raise TrimError(f"gain code {code} is outside 0..15")
    return (18e3 + 600.0 * code) / 10e3


@dataclasses.dataclass
class Cell:
    """One cell's correction: input = (vout - offset_v) / gain + MID_LEVEL."""

    name: str
    offset_v: float
    gain: float
    residual_v: np.ndarray


def read_readings(path):
    """Readings by cell, each an array of vout_v in the order of LEVELS."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"cell", "level_v", "vout_v"}:
        raise TrimError(f"{path}: expected the columns cell, level_v, vout_v")
    found = {}
    for number, row in enumerate(rows, start=2):
        try:
            level, vout = float(row["level_v"]), float(row["vout_v"])
        except (TypeError, ValueError):
            raise TrimError(f"{path} line {number}: cell {row['cell']}: unreadable reading {row}") from None
        found.setdefault(row["cell"], []).append((level, vout))
    return {name: _ordered(name, pairs) for name, pairs in found.items()}


def _ordered(name, pairs):
    """The cell's readings in level order; a missing, repeated, unknown or non-finite level stops the trim."""
    by_level = {}
    for level, vout in pairs:
        nearest = min(LEVELS, key=lambda known: abs(known - level))
        if abs(nearest - level) > 1e-6:
            raise TrimError(f"cell {name}: level {level} V is not one of the nine trim levels")
        if nearest in by_level:
            raise TrimError(f"cell {name}: level {nearest} V is repeated")
        if not math.isfinite(vout):
            raise TrimError(f"cell {name}: level {nearest} V has a non-finite reading {vout}")
        by_level[nearest] = vout
    for level in LEVELS:
        if level not in by_level:
            raise TrimError(f"cell {name}: level {level} V is missing")
    return np.array([by_level[level] for level in LEVELS])


def pick_code(readings, code_used):
    """The highest gain code at which the widest-swinging cell still stays inside the SAR's range.

    Each cell's excursions from zero at the bottom and top levels scale with the code's gain; the
    worst of them over all cells sets the code.
    """
    if not readings:
        raise TrimError("no cells to trim")
    extreme = max(float(np.max(np.abs(values))) for values in readings.values())
    if extreme <= 0:
        raise TrimError("every reading is zero: the readout gave no signal")
    allowed = CLIP_MARGIN * SAR_FULL_SCALE_V
    fitting = [code for code in range(16) if extreme * code_gain(code) / code_gain(code_used) <= allowed]
    if not fitting:
        raise TrimError(f"even code 0 clips: widest reading {extreme:.4f} V at code {code_used}")
    return max(fitting)


def fit_cells(readings):
    """Least-squares offset and gain of each cell over the nine levels."""
    levels = np.array(LEVELS) - MID_LEVEL
    design = np.vstack([np.ones_like(levels), levels]).T
    cells = {}
    for name, values in readings.items():
        (offset, gain), *_ = np.linalg.lstsq(design, values, rcond=None)
        if not gain > 0:
            raise TrimError(f"cell {name}: gain {gain} is not positive")
        cells[name] = Cell(name, float(offset), float(gain), values - (offset + gain * levels))
    return cells


def inl_pct_fs(cells):
    """Worst residual after trim, input-referred, in % of the 1.0 V span, and the cell that sets it."""
    if not cells:
        raise TrimError("no cells fitted")
    worst = max(cells.values(), key=lambda cell: float(np.max(np.abs(cell.residual_v))) / cell.gain)
    return 100.0 * float(np.max(np.abs(worst.residual_v))) / worst.gain / SPAN_V, worst.name


def write_coefficients(cells, code, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "gain_code", "offset_v", "gain"])
        for name in sorted(cells):
            writer.writerow([name, code, f"{cells[name].offset_v:.7g}", f"{cells[name].gain:.7g}"])
