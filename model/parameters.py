"""A corner's parameters of the cell model, as the model bench leaves them in model_params.json."""

import dataclasses
import json
import math
from pathlib import Path

SLICE_CELLS = ("c0", "c1", "c2", "c3")
CELL_KEYS = ("offset_v", "gain", "square_per_v", "cube_per_v2")
KEYS = ("corner", "netlist", "gain_code", "vref_v", "cells", "droop_v_per_s", "noise_in_v_rms", "supply_coupling")


class ParameterError(ValueError):
    """A parameter file the model cannot use."""


@dataclasses.dataclass(frozen=True)
class SliceCell:
    """Output-referred at the file's gain code."""

    offset_v: float
    gain: float
    square_per_v: float
    cube_per_v2: float


@dataclasses.dataclass(frozen=True)
class CornerParameters:
    corner: str
    netlist: str
    gain_code: int
    vref_v: float
    cells: dict
    droop_v_per_s: float       # output-referred, positive falls
    noise_in_v_rms: float      # input-referred
    supply_coupling: float     # input-referred error over the VDDA ripple


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _keys(table, expected, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: expected a table, found {type(table).__name__}")
    missing = [key for key in expected if key not in table]
    unknown = [key for key in table if key not in expected]
    if missing or unknown:
        raise ParameterError(f"{where}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")


def parse(data, source="parameters"):
    _keys(data, KEYS, source)
    code = data["gain_code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise ParameterError(f"{source}: gain_code {code!r} is not a code 0..15")
    for key in ("corner", "netlist"):
        if not isinstance(data[key], str) or not data[key]:
            raise ParameterError(f"{source}: {key} {data[key]!r} is not a name")
    _keys(data["cells"], SLICE_CELLS, f"{source}: cells")
    cells = {}
    for name in SLICE_CELLS:
        _keys(data["cells"][name], CELL_KEYS, f"{source}: cell {name}")
        values = [_number(data["cells"][name][key], f"{source}: cell {name} {key}") for key in CELL_KEYS]
        cell = SliceCell(*values)
        if not cell.gain > 0:
            raise ParameterError(f"{source}: cell {name} gain {cell.gain} is not positive")
        cells[name] = cell
    parameters = CornerParameters(
        corner=data["corner"], netlist=data["netlist"], gain_code=code,
        vref_v=_number(data["vref_v"], f"{source}: vref_v"), cells=cells,
        droop_v_per_s=_number(data["droop_v_per_s"], f"{source}: droop_v_per_s"),
        noise_in_v_rms=_number(data["noise_in_v_rms"], f"{source}: noise_in_v_rms"),
        supply_coupling=_number(data["supply_coupling"], f"{source}: supply_coupling"))
    if parameters.noise_in_v_rms < 0:
        raise ParameterError(f"{source}: noise_in_v_rms {parameters.noise_in_v_rms} is negative")
    return parameters


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no model parameters (the model bench leaves model_params.json in its run folder)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return parse(data, str(path))
