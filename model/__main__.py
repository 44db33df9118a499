"""python3 -m model collect RUNS CORNER SAMPLES TABLE
python3 -m model linearity PARAMS MISMATCH OUT
python3 -m model sine PARAMS MISMATCH OUT [RIPPLE_V]
python3 -m model readings PARAMS MISMATCH CODE READINGS
python3 -m model judge PARAMS MISMATCH CODE COEFFICIENTS OUT"""

import csv
import sys
from pathlib import Path

import numpy as np

from trim import TrimError

from . import figures, mismatch, parameters, population
from .population import CHANNELS

SEED = 1
READING_SEED = 2


def _population(params_path, mismatch_path):
    corner = parameters.load(params_path)
    offsets_v, gains = mismatch.read_table(mismatch_path)
    print(f"parameters: {params_path} (corner {corner.corner}, {corner.netlist}, code {corner.gain_code})")
    print(f"mismatch: {mismatch_path} ({len(gains)} samples, offset sigma {np.std(offsets_v, ddof=1) * 1e3:.3f} mV, "
          f"gain sigma/mean {np.std(gains, ddof=1) / np.mean(gains):.5f})")
    return population.build(corner, offsets_v, gains, seed=SEED)


def _write_inl(by_cell, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "inl_pct_fs"])
        for name, inl in by_cell.items():
            writer.writerow([name, f"{inl:.5f}"])


def _print_inl(by_cell, what):
    inl, name = figures.worst(by_cell)
    ranked = sorted(by_cell.items(), key=lambda item: -item[1])
    print(f"{what}: worst cell {name} {inl:.4f}, next " + ", ".join(f"{cell} {value:.4f}" for cell, value in ranked[1:4]))
    print(f"inl_pct_fs = {inl:.4f}")


def collect(runs, corner, samples, table):
    rows = mismatch.collect(runs, corner, int(samples))
    mismatch.write_table(rows, table)
    offsets = np.array([row[1] for row in rows])
    gains = np.array([row[2] for row in rows])
    print(f"{len(rows)} samples at {corner} into {table}")
    print(f"cell_offset_v: mean {offsets.mean():.6f}, sigma {offsets.std(ddof=1):.6f}, {offsets.min():.6f} to {offsets.max():.6f}")
    print(f"cell_gain: mean {gains.mean():.5f}, sigma/mean {gains.std(ddof=1) / gains.mean():.5f}, {gains.min():.5f} to {gains.max():.5f}")


def linearity(params_path, mismatch_path, out):
    cells = _population(params_path, mismatch_path)
    by_cell = figures.inl_by_cell(cells, figures.trim(cells))
    path = Path(out) / f"linearity_{cells.corner}.csv"
    _write_inl(by_cell, path)
    print(f"model, {len(by_cell)} cells at code {cells.gain_code}: fitted over the nine trim levels, judged over "
          f"{len(figures.JUDGE_LEVELS)} levels from 1.6 to 2.6 V, noiseless; by cell in {path}")
    _print_inl(by_cell, "INL after offset and gain trim")


def sine(params_path, mismatch_path, out, ripple_v="0.05"):
    cells = _population(params_path, mismatch_path)
    coefficients = figures.trim(cells)
    frequency_mhz = figures.SINE_PERIODS / figures.RECORD_SAMPLES * figures.SAMPLE_RATE_HZ / 1e6
    ripple_mhz = figures.RIPPLE_BIN / figures.RECORD_SAMPLES * figures.SAMPLE_RATE_HZ / 1e6
    print(f"model: {figures.RECORD_SAMPLES} samples at 40 MS/s, {figures.SINE_PERIODS} periods ({frequency_mhz:.4f} MHz), "
          f"1.6 to 2.6 V, into each channel's 16 cells in turn, with the noise, after each cell's trim")
    lines = []
    for ripple in (0.0, float(ripple_v)):
        results = [figures.spectrum(figures.sine_record(cells, coefficients, channel, ripple, seed=SEED + channel))
                   for channel in range(CHANNELS)]
        channel = min(range(CHANNELS), key=lambda index: results[index]["sndr_db"])
        result = results[channel]
        if ripple == 0:
            lines.append(f"no ripple: worst channel {channel}, SNDR {result['sndr_db']:.2f} dB, THD {result['thd_db']:.1f} dB, "
                         f"noise floor {result['noise_in_v_rms'] * 1e6:.1f} uV rms, dynamic range {result['dynamic_range']:.0f}:1 "
                         f"(specification at least {figures.DYNAMIC_RANGE_MIN:.0f}:1, "
                         f"{'met' if result['dynamic_range'] >= figures.DYNAMIC_RANGE_MIN else 'missed'})")
            lines += [f"sndr_db = {result['sndr_db']:.2f}", f"dynamic_range = {result['dynamic_range']:.0f}"]
        else:
            lines.append(f"{ripple * 1e3:.0f} mV at {ripple_mhz:.4f} MHz on VDDA: worst channel {channel}, "
                         f"SNDR {result['sndr_db']:.2f} dB, THD {result['thd_db']:.1f} dB")
            lines.append(f"sndr_ripple_db = {result['sndr_db']:.2f}")
    path = Path(out) / f"sine_{cells.corner}.txt"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def readings(params_path, mismatch_path, code, path):
    cells = _population(params_path, mismatch_path).at_code(int(code))
    rng = np.random.default_rng(READING_SEED + int(code))
    figures.write_readings(figures.readings(cells, rng=rng), path)
    print(f"model readings at code {code}, one read a level with the noise: {path}")


def judge(params_path, mismatch_path, code, coefficients_path, out):
    cells = _population(params_path, mismatch_path).at_code(int(code))
    by_cell = figures.inl_by_cell(cells, figures.read_coefficients(coefficients_path, int(code)))
    path = Path(out) / f"trim_inl_{cells.corner}.csv"
    _write_inl(by_cell, path)
    print(f"model, code {code}: the trim's coefficients {coefficients_path} judged over "
          f"{len(figures.JUDGE_LEVELS)} noiseless levels; by cell in {path}")
    _print_inl(by_cell, "INL with the production coefficients")


COMMANDS = {"collect": (collect, 4, 4), "linearity": (linearity, 3, 3), "sine": (sine, 3, 4),
            "readings": (readings, 4, 4), "judge": (judge, 5, 5)}


def main(arguments):
    if not arguments or arguments[0] not in COMMANDS:
        print(__doc__, file=sys.stderr)
        return 2
    command, least, most = COMMANDS[arguments[0]]
    if not least <= len(arguments) - 1 <= most:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        command(*arguments[1:])
    except (parameters.ParameterError, mismatch.MismatchError, figures.FigureError, TrimError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main(sys.argv[1:]))
