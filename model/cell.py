"""One cell of the array: a polynomial in the input about VREF, droop, noise and supply coupling."""

import dataclasses

import numpy as np

from trim import code_gain


@dataclasses.dataclass(frozen=True)
class Cell:
    """Differential output of a cell holding input v for hold_s seconds, at gain code gain_code.

    vout = offset + gain*x + square*x**2 + cube*x**3 - droop*hold + gain*(coupling*ripple + noise),
    x = v - VREF. The square term stays: the signal half moves against a reference held at VREF,
    so even orders do not cancel.
    """

    offset_v: float
    gain: float
    square_per_v: float
    cube_per_v2: float
    droop_v_per_s: float
    noise_in_v_rms: float
    supply_coupling: float
    gain_code: int
    vref_v: float = 2.1

    def vout(self, v, hold_s=0.0, ripple_v=0.0, rng=None):
        """ripple_v is VDDA's ripple at the instant; rng draws the noise, None leaves it out."""
        x = np.asarray(v, dtype=float) - self.vref_v
        out = self.offset_v + self.gain * x + self.square_per_v * x ** 2 + self.cube_per_v2 * x ** 3
        out = out - self.droop_v_per_s * np.asarray(hold_s, dtype=float)
        out = out + self.gain * self.supply_coupling * np.asarray(ripple_v, dtype=float)
        if rng is not None:
            out = out + self.gain * self.noise_in_v_rms * rng.standard_normal(np.shape(out))
        return out

    def at_code(self, code):
        """The same cell at another gain code: output-referred terms scale by the designed gain ratio."""
        ratio = code_gain(code) / code_gain(self.gain_code)
        return dataclasses.replace(
            self, offset_v=self.offset_v * ratio, gain=self.gain * ratio, square_per_v=self.square_per_v * ratio,
            cube_per_v2=self.cube_per_v2 * ratio, droop_v_per_s=self.droop_v_per_s * ratio, gain_code=code)
