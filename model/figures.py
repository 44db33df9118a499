"""Figures of a model population: INL after trim, a long sine record's spectrum, the tester's readings."""

import csv
import math

import numpy as np

from trim.procedure import LEVELS, MID_LEVEL, SPAN_V, fit_cells

from .population import COLUMNS, cell_name

JUDGE_LEVELS = tuple(round(1.6 + 0.025 * step, 4) for step in range(41))
SAMPLE_RATE_HZ = 40e6
RECORD_SAMPLES = 2 ** 14
SINE_PERIODS = 1021        # prime, 2.493 MHz
SINE_AMPLITUDE_V = 0.5     # 1.6 to 2.6 V
RIPPLE_BIN = 410           # 1.001 MHz, coherent with the record
HARMONICS = range(2, 6)
DYNAMIC_RANGE_MIN = 3000.0


class FigureError(ValueError):
    """Inputs a figure cannot be made from."""


def readings(population, levels=LEVELS, rng=None):
    """vout of every cell at each level, read at its scan hold time; rng adds the noise."""
    return {name: cell.vout(np.array(levels), population.hold_s[name], rng=rng)
            for name, cell in population.cells.items()}


def trim(population):
    """Each cell's offset and gain, fitted over the nine levels as the production trim does, noiseless."""
    return {name: (cell.offset_v, cell.gain) for name, cell in fit_cells(readings(population)).items()}


def _coefficients_of(coefficients, name):
    if name not in coefficients:
        raise FigureError(f"no trim coefficients for cell {name}")
    return coefficients[name]


def inl_by_cell(population, coefficients):
    """Worst input-referred error over the 41 levels after correction, in % of the 1.0 V span."""
    x = np.array(JUDGE_LEVELS) - MID_LEVEL
    inl = {}
    for name, cell in population.cells.items():
        offset_v, gain = _coefficients_of(coefficients, name)
        error_v = (cell.vout(np.array(JUDGE_LEVELS), population.hold_s[name]) - offset_v) / gain - x
        inl[name] = 100.0 * float(np.max(np.abs(error_v))) / SPAN_V
    return inl


def worst(by_cell):
    name = max(by_cell, key=by_cell.get)
    return by_cell[name], name


def sine_record(population, coefficients, channel, ripple_v=0.0, seed=1,
                samples=RECORD_SAMPLES, periods=SINE_PERIODS):
    """A full-scale sine written at 40 MS/s into one channel's 16 cells in turn, read with the noise and
    VDDA's ripple at each sample's write instant, and corrected by the cells' coefficients to input volts."""
    index = np.arange(samples)
    level = MID_LEVEL + SINE_AMPLITUDE_V * np.sin(2 * np.pi * periods * index / samples)
    ripple = ripple_v * np.sin(2 * np.pi * RIPPLE_BIN * index / samples)
    rng = np.random.default_rng(seed)
    corrected = np.empty(samples)
    for column in range(COLUMNS):
        name = cell_name(channel, column)
        cell = population.cells[name]
        picks = index % COLUMNS == column
        offset_v, gain = _coefficients_of(coefficients, name)
        vout = cell.vout(level[picks], population.hold_s[name], ripple[picks], rng)
        corrected[picks] = (vout - offset_v) / gain + MID_LEVEL
    return corrected


def spectrum(record, periods=SINE_PERIODS):
    """SNDR (dB), noise floor (V rms, every bin but DC, the signal and harmonics 2 to 5) and dynamic
    range (the 1.0 V span over the noise floor) of a coherent record."""
    samples = len(record)
    if samples < 64 or math.gcd(periods, samples) != 1 or not np.all(np.isfinite(record)):
        raise FigureError(f"record of {samples} samples and {periods} periods is not a coherent finite record")
    power = 2.0 * np.abs(np.fft.rfft(record)) ** 2 / samples ** 2
    power[-1] /= 2.0
    total = float(np.sum(power[1:]))
    signal = float(power[periods])
    harmonic_bins = set()
    for order in HARMONICS:
        folded = (order * periods) % samples
        harmonic_bins.add(min(folded, samples - folded))
    harmonics = float(sum(power[index] for index in harmonic_bins))
    # rounding can leave a noiseless record's remainder a hair below zero
    noise_v_rms = math.sqrt(max(total - signal - harmonics, 0.0))
    return {"sndr_db": 10 * math.log10(signal / (total - signal)),
            "noise_in_v_rms": noise_v_rms,
            "dynamic_range": SPAN_V / noise_v_rms if noise_v_rms > 0 else math.inf,
            "thd_db": 10 * math.log10(harmonics / signal) if harmonics > 0 else -math.inf}


def write_readings(by_cell, path):
    """The tester's hand-over: rows cell,level_v,vout_v."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "level_v", "vout_v"])
        for name, values in by_cell.items():
            for level, vout in zip(LEVELS, values):
                writer.writerow([name, f"{level:.4f}", f"{vout:.9f}"])


def read_coefficients(path, code):
    """The trim's coefficients file: rows cell,gain_code,offset_v,gain, every one at the code given."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise FigureError(f"{path}: {error}") from None
    if not rows or tuple(rows[0]) != ("cell", "gain_code", "offset_v", "gain"):
        raise FigureError(f"{path}: expected the columns cell, gain_code, offset_v, gain")
    coefficients = {}
    for number, row in enumerate(rows, start=2):
        try:
            row_code, offset_v, gain = int(row["gain_code"]), float(row["offset_v"]), float(row["gain"])
        except (TypeError, ValueError):
            raise FigureError(f"{path} line {number}: unreadable row {row}") from None
        if row_code != code or not (math.isfinite(offset_v) and math.isfinite(gain) and gain > 0):
            raise FigureError(f"{path} line {number}: code {row_code} (expected {code}), offset {offset_v}, gain {gain}")
        coefficients[row["cell"]] = (offset_v, gain)
    return coefficients
