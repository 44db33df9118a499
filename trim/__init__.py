"""Production trim of illstore: gain-code choice and per-cell offset and gain fit."""

from .procedure import (LEVELS, TrimError, Cell, read_readings, pick_code, fit_cells, inl_pct_fs,
                        write_coefficients, code_gain)

__all__ = ["LEVELS", "TrimError", "Cell", "read_readings", "pick_code", "fit_cells", "inl_pct_fs",
           "write_coefficients", "code_gain"]
