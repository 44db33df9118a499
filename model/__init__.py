"""Behavioural model of illstore's cells, with its parameters from the corner's block simulations."""

from .cell import Cell
from .figures import FigureError
from .mismatch import MismatchError
from .parameters import ParameterError, load
from .population import Population, build

__all__ = ["Cell", "FigureError", "MismatchError", "ParameterError", "Population", "build", "load"]
