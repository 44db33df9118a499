import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import model_bench as bench  # noqa: E402
import power  # noqa: E402


def transfer(offset, gain, square, cube):
    v = np.linspace(1.6, 2.6, 41)
    x = v - 2.1
    return np.column_stack([v, offset + gain * x + square * x**2 + cube * x**3])


def test_cubic_fit_returns_each_coefficient_with_its_sign():
    p = bench.cubic(transfer(-0.012, 2.7, 0.004, -0.03))
    assert p["offset_v"] == pytest.approx(-0.012, abs=1e-9)
    assert p["gain"] == pytest.approx(2.7, abs=1e-9)
    assert p["square_per_v"] == pytest.approx(0.004, abs=1e-9)
    assert p["cube_per_v2"] == pytest.approx(-0.03, abs=1e-9)


def test_square_term_alone_gives_the_hand_inl():
    # 0.01 x^2 over the nine levels: the fitted line takes its mean over them, 0.01 * 0.9375 / 9, so
    # the worst residual is at the ends, 0.01 * (0.25 - 0.1042) = 1.458 mV, over gain 2 and a 1 V span
    cells = {"c0": {"offset_v": 0.0, "gain": 2.0, "square_per_v": 0.01, "cube_per_v2": 0.0}}
    readings = bench.model_readings(cells, {"c0": 0.0}, 0.0)
    assert bench.per_cell_inl(readings)["c0"] == pytest.approx(100 * 0.01 * (0.25 - 0.9375 / 9) / 2.0, rel=1e-6)


def test_droop_enters_as_each_cell_s_offset():
    cells = {"c0": {"offset_v": 0.0, "gain": 2.0, "square_per_v": 0.0, "cube_per_v2": 0.0}}
    held = bench.model_readings(cells, {"c0": 1e-6}, 1000.0)["c0"]
    assert held[4] == pytest.approx(-1e-3)


def test_echoed_figures_must_be_there_and_finite():
    assert bench.echoed("x\nholdnoise 9.7e-05 1\n", "holdnoise", 2) == [9.7e-05, 1.0]
    with pytest.raises(bench.BenchError):
        bench.echoed("holdnoise\n", "holdnoise", 2)
    with pytest.raises(bench.BenchError):
        bench.echoed("holdnoise nan 1\n", "holdnoise", 2)
    with pytest.raises(bench.BenchError):
        bench.echoed("readnoise 1 1\n", "holdnoise", 2)


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("1.6 -0.8\n1.625 garbage\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "bad.txt")


def test_hold_nodes_follow_the_netlist():
    assert bench.hold_nodes(".subckt slice\nc1 xc0_hs 0 1f\n")[0] == "extracted"
    assert bench.hold_nodes(".subckt slice\nXC0 VIN VREF cell\n")[1] == "xpath.xslice.xc0.hs"


def test_power_reads_one_macro_figure():
    assert power.macro_mw("p_analog_mw = 4\np_macro_mw = 4.456\n") == pytest.approx(4.456)
    for text in ("", "p_macro_mw = 1\np_macro_mw = 2\n", "p_macro_mw = nan\n", "p_macro_mw = -1\n"):
        with pytest.raises(ValueError):
            power.macro_mw(text)
