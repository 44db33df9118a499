import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from trim import LEVELS, TrimError, code_gain, fit_cells, inl_pct_fs, pick_code, read_readings

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_levels_are_the_nine_trim_levels():
    assert LEVELS[0] == 1.6 and LEVELS[-1] == 2.6 and len(LEVELS) == 9


def test_fit_recovers_known_offset_and_gain():
    cells = fit_cells(read_readings(CASES / "linear.csv"))
    assert cells["c00"].offset_v == pytest.approx(0.012, abs=1e-8)
    assert cells["c00"].gain == pytest.approx(1.80, abs=1e-8)
    assert cells["c01"].offset_v == pytest.approx(-0.020, abs=1e-8)
    assert cells["c01"].gain == pytest.approx(1.72, abs=1e-8)
    assert cells["c02"].gain == pytest.approx(1.91, abs=1e-8)
    assert inl_pct_fs(cells)[0] < 1e-5


def test_cubic_residual_matches_hand_value():
    # y = 0.04 x^3 over x = -0.5..0.5: the fitted slope gains 0.04 * 0.184375, and the residual is
    # 0.04 * (0.125 - 0.0921875) = 1.3125 mV at the ends, over gain 1.807375 and a 1 V span
    inl, name = inl_pct_fs(fit_cells(read_readings(CASES / "cubic.csv")))
    assert name == "c10"
    assert inl == pytest.approx(100 * 1.3125e-3 / 1.807375, abs=2e-6)


def test_worst_cell_is_found_in_either_order():
    line = np.array(LEVELS) - 2.1
    small = {"a": 1.8 * line + 0.01 * line ** 3, "b": 1.8 * line + 0.05 * line ** 3}
    for readings in (small, dict(reversed(list(small.items())))):
        assert inl_pct_fs(fit_cells(readings))[1] == "b"


def test_code_gain_table():
    assert code_gain(0) == pytest.approx(1.8)
    assert code_gain(8) == pytest.approx(2.28)
    assert code_gain(15) == pytest.approx(2.7)
    with pytest.raises(TrimError):
        code_gain(16)


def test_pick_code_is_set_by_the_widest_cell():
    readings = read_readings(CASES / "linear.csv")
    assert pick_code(readings, 4) == 10
    narrower = {name: values for name, values in readings.items() if name != "c02"}
    assert pick_code(narrower, 4) == 11
    assert pick_code(dict(reversed(list(readings.items()))), 4) == 10


def test_pick_code_refuses_a_readout_that_clips_at_code_zero():
    readings = {"c00": np.linspace(-1.5, 1.5, 9)}
    with pytest.raises(TrimError, match="clips"):
        pick_code(readings, 8)


@pytest.mark.parametrize("case, words", [
    ("missing_level.csv", ["c02", "2.35", "missing"]),
    ("missing_top.csv", ["c01", "2.6", "missing"]),
    ("repeated_level.csv", ["c03", "1.6", "repeated"]),
    ("nonfinite_level.csv", ["c00", "2.1", "non-finite"]),
])
def test_bad_levels_stop_the_trim_naming_cell_and_level(case, words):
    with pytest.raises(TrimError) as error:
        read_readings(CASES / case)
    for word in words:
        assert word in str(error.value)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,level,volts\nc00,1.6,0.1\n")
    with pytest.raises(TrimError):
        read_readings(bad)
    bad.write_text("cell,level_v,vout_v\nc00,1.6,abc\n")
    with pytest.raises(TrimError):
        read_readings(bad)


def test_command_line_fails_on_a_missing_level(tmp_path):
    run = subprocess.run([sys.executable, "-m", "trim", "fit", str(CASES / "missing_level.csv"), "8", str(tmp_path / "out.csv")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "c02" in run.stderr


def test_command_line_writes_coefficients(tmp_path):
    out = tmp_path / "out.csv"
    run = subprocess.run([sys.executable, "-m", "trim", "fit", str(CASES / "linear.csv"), "10", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "cell,gain_code,offset_v,gain" and lines[1].startswith("c00,10,0.012,1.8")
