"""The array's 64 model cells at one corner, with each cell's offset and gain spread from mismatch runs."""

import dataclasses

import numpy as np

from .cell import Cell

CHANNELS = 4
COLUMNS = 16
SLICE_CELLS = 4
WRITE_PERIOD_S = 25e-9
SLOT_S = 500e-9
SAMPLE_S = 400e-9


def cell_name(channel, column):
    return f"ch{channel}_col{column}"


def scan_hold_s(channel, column):
    """A cell's hold time in a scan with PTR at 0: the 16 columns written 25 ns apart up to the freeze,
    oldest first, and each slot read 400 ns after its select."""
    written_s = -(COLUMNS - column) * WRITE_PERIOD_S
    read_s = (channel * COLUMNS + column) * SLOT_S + SAMPLE_S
    return read_s - written_s


@dataclasses.dataclass(frozen=True)
class Population:
    corner: str
    gain_code: int
    cells: dict                # name to Cell
    hold_s: dict               # name to the cell's hold time in a scan

    def at_code(self, code):
        return dataclasses.replace(self, gain_code=code,
                                   cells={name: cell.at_code(code) for name, cell in self.cells.items()})


def build(parameters, offsets_v, gains, seed=1):
    """Cell k of each slice takes the corner's slice cell c(k mod 4); its offset and gain move by a draw
    from the mismatch samples' spread (offset sigma in volts, gain sigma over the mean), fixed seed."""
    offset_sigma_v = float(np.std(offsets_v, ddof=1))
    gain_sigma = float(np.std(gains, ddof=1) / np.mean(gains))
    rng = np.random.default_rng(seed)
    cells, hold_s = {}, {}
    for channel in range(CHANNELS):
        for column in range(COLUMNS):
            nominal = parameters.cells[f"c{column % SLICE_CELLS}"]
            name = cell_name(channel, column)
            cells[name] = Cell(
                offset_v=nominal.offset_v + offset_sigma_v * rng.standard_normal(),
                gain=nominal.gain * (1.0 + gain_sigma * rng.standard_normal()),
                square_per_v=nominal.square_per_v, cube_per_v2=nominal.cube_per_v2,
                droop_v_per_s=parameters.droop_v_per_s, noise_in_v_rms=parameters.noise_in_v_rms,
                supply_coupling=parameters.supply_coupling, gain_code=parameters.gain_code,
                vref_v=parameters.vref_v)
            hold_s[name] = scan_hold_s(channel, column)
    return Population(parameters.corner, parameters.gain_code, cells, hold_s)
