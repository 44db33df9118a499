import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import Cell, Population, build, load
from model import figures, mismatch
from model.parameters import ParameterError, parse
from model.population import cell_name, scan_hold_s
from trim import LEVELS, code_gain, fit_cells, pick_code, read_readings

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
# hand-made parameters and mismatch samples, not from a run (tests/cases/model_cases.txt)
PARAMS = CASES / "model_params_tt.json"
MISMATCH = CASES / "model_mismatch_tt.csv"


def plain_cell(**terms):
    values = dict(offset_v=0.0, gain=2.0, square_per_v=0.0, cube_per_v2=0.0, droop_v_per_s=0.0,
                  noise_in_v_rms=0.0, supply_coupling=0.0, gain_code=8)
    values.update(terms)
    return Cell(**values)


def one_channel(cell, hold_s=0.0):
    names = [cell_name(0, column) for column in range(16)]
    return Population("tt", cell.gain_code, {name: cell for name in names}, {name: hold_s for name in names})


# EQUATIONS

def test_square_term_gives_known_inl_after_trim():
    # 0.04 x^2 over the nine levels fits an offset of 0.04 * 0.9375 / 9; the residual at x = +-0.5 is
    # 0.04 * (0.25 - 0.1041667) = 5.8333 mV, over gain 2 and a 1 V span
    cells = one_channel(plain_cell(offset_v=0.01, square_per_v=0.04))
    coefficients = figures.trim(cells)
    offset_v, gain = coefficients[cell_name(0, 3)]
    assert offset_v == pytest.approx(0.01 + 0.04 * 0.9375 / 9, abs=1e-12)
    assert gain == pytest.approx(2.0, abs=1e-12)
    inl, _ = figures.worst(figures.inl_by_cell(cells, coefficients))
    assert inl == pytest.approx(100 * 0.04 * (0.25 - 0.9375 / 9) / 2.0, abs=1e-9)


def test_square_term_sign_is_kept():
    cell = plain_cell(square_per_v=0.04)
    assert cell.vout(2.6) == pytest.approx(2.0 * 0.5 + 0.01, abs=1e-12)
    assert cell.vout(1.6) == pytest.approx(-2.0 * 0.5 + 0.01, abs=1e-12)


def test_cube_term_at_the_ends():
    cell = plain_cell(cube_per_v2=-0.012)
    assert cell.vout(2.6) == pytest.approx(1.0 - 0.0015, abs=1e-12)
    assert cell.vout(1.6) == pytest.approx(-1.0 + 0.0015, abs=1e-12)


def test_droop_lowers_the_output():
    cell = plain_cell(droop_v_per_s=3.1)
    assert cell.vout(2.3, hold_s=100e-6) - cell.vout(2.3) == pytest.approx(-3.1e-4, abs=1e-12)


def test_noise_sigma_is_input_referred():
    cell = plain_cell(noise_in_v_rms=2.3e-4)
    rng = np.random.default_rng(7)
    out = cell.vout(np.full(200_000, 2.1), rng=rng)
    assert np.std(out) == pytest.approx(2.0 * 2.3e-4, rel=0.02)


def test_supply_coupling_amplitude():
    cell = plain_cell(supply_coupling=0.012)
    phase = np.linspace(0, 2 * np.pi, 1000, endpoint=False)
    error = cell.vout(2.1, ripple_v=0.05 * np.sin(phase)) - cell.vout(2.1)
    assert np.max(error) == pytest.approx(2.0 * 0.012 * 0.05, rel=1e-9)
    assert np.argmax(error) == 250


def test_other_code_scales_by_the_designed_ratio():
    cell = plain_cell(offset_v=0.01, gain=1.8, square_per_v=0.02, droop_v_per_s=3.0, noise_in_v_rms=1e-4)
    high = cell.at_code(15)
    ratio = code_gain(15) / code_gain(8)
    assert ratio == pytest.approx(2.7 / 2.28)
    assert high.gain == pytest.approx(1.8 * ratio)
    assert high.vout(2.6) == pytest.approx(cell.vout(2.6) * ratio)
    assert high.noise_in_v_rms == cell.noise_in_v_rms and high.gain_code == 15


def test_hold_time_grows_along_the_scan():
    assert scan_hold_s(0, 0) == pytest.approx(16 * 25e-9 + 400e-9)
    assert scan_hold_s(3, 15) == pytest.approx(25e-9 + 63 * 500e-9 + 400e-9)


# SPECTRUM

def test_sine_with_ripple_alone_has_known_sndr():
    # a linear, noiseless cell: the corrected record errs by coupling x ripple, 0.5 mV against 0.5 V
    cells = one_channel(plain_cell(offset_v=0.02, supply_coupling=0.01))
    record = figures.sine_record(cells, figures.trim(cells), 0, ripple_v=0.05)
    assert figures.spectrum(record)["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_sine_with_noise_alone_has_known_sndr_and_range():
    cells = one_channel(plain_cell(noise_in_v_rms=2.5e-4))
    result = figures.spectrum(figures.sine_record(cells, figures.trim(cells), 0, seed=3))
    assert result["sndr_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 2.5e-4), abs=0.2)
    assert result["dynamic_range"] == pytest.approx(4000, rel=0.03)


def test_square_term_lands_in_the_second_harmonic():
    cells = one_channel(plain_cell(square_per_v=0.04))
    result = figures.spectrum(figures.sine_record(cells, figures.trim(cells), 0))
    # 0.04 * 0.25 / 2 at 2f, over gain 2, against 0.5 V
    assert result["thd_db"] == pytest.approx(20 * math.log10(0.04 * 0.125 / 2.0 / 0.5), abs=0.01)
    assert result["noise_in_v_rms"] < 1e-9


def test_incoherent_record_fails():
    with pytest.raises(figures.FigureError):
        figures.spectrum(np.zeros(2 ** 14), periods=1024)


def test_worst_cell_in_either_order():
    small = {"a": 0.1, "b": 0.3, "c": 0.2}
    assert figures.worst(small) == (0.3, "b")
    assert figures.worst(dict(reversed(list(small.items())))) == (0.3, "b")


# POPULATION AND THE PRODUCTION TRIM

def test_population_draws_the_mismatch_spread():
    corner = load(PARAMS)
    offsets, gains = mismatch.read_table(MISMATCH)
    cells = build(corner, offsets, gains, seed=1)
    assert len(cells.cells) == 64
    column_5 = [cells.cells[cell_name(channel, 5)] for channel in range(4)]
    assert all(cell.square_per_v == corner.cells["c1"].square_per_v for cell in column_5)
    spread = np.array([cell.offset_v - corner.cells[f"c{index % 16 % 4}"].offset_v
                       for index, cell in enumerate(cells.cells.values())])
    assert np.std(spread) == pytest.approx(np.std(offsets, ddof=1), rel=0.3)
    assert build(corner, offsets, gains, seed=1) == cells


def test_tester_readings_recover_each_cell(tmp_path):
    cells = one_channel(plain_cell(offset_v=-0.012, gain=1.75))
    path = tmp_path / "readings.csv"
    figures.write_readings(figures.readings(cells), path)
    readings = read_readings(path)
    fitted = fit_cells(readings)
    assert fitted[cell_name(0, 7)].gain == pytest.approx(1.75, abs=1e-8)
    assert fitted[cell_name(0, 7)].offset_v == pytest.approx(-0.012, abs=1e-8)
    assert pick_code(readings, 8) == 15


def test_coefficients_at_another_code_fail(tmp_path):
    path = tmp_path / "coefficients.csv"
    path.write_text("cell,gain_code,offset_v,gain\nch0_col0,15,0.01,2.2\n")
    with pytest.raises(figures.FigureError):
        figures.read_coefficients(path, 8)


# MISSING OR GARBLED INPUTS

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no model parameters"):
        load(tmp_path / "model_params.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(PARAMS.read_text()[:-40])
    with pytest.raises(ParameterError, match="not JSON"):
        load(path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("noise_in_v_rms"),
    lambda data: data["cells"].pop("c2"),
    lambda data: data["cells"]["c0"].update(gain="1.8"),
    lambda data: data["cells"]["c1"].update(gain=-1.7),
    lambda data: data.update(droop_v_per_s=float("nan")),
    lambda data: data.update(gain_code=16),
    lambda data: data.update(extra=1),
])
def test_wrong_parameters_fail(change):
    data = json.loads(PARAMS.read_text())
    change(data)
    with pytest.raises(ParameterError):
        parse(data)


def test_missing_mismatch_table_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch table"):
        mismatch.read_table(tmp_path / "mismatch_tt.csv")


def test_two_samples_give_no_spread(tmp_path):
    path = tmp_path / "mismatch_tt.csv"
    path.write_text("".join(MISMATCH.read_text().splitlines(keepends=True)[:3]))
    with pytest.raises(mismatch.MismatchError, match="no spread"):
        mismatch.read_table(path)


def test_run_without_its_figure_fails(tmp_path):
    for sample in (1, 2):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        gain = "cell_gain = 1.70734\n" if sample == 1 else ""
        (folder / "run.log").write_text(f"cell_offset_v = 0.0076\n{gain}cell_square_per_v = 0.015\n")
    with pytest.raises(mismatch.MismatchError, match="cell_gain"):
        mismatch.collect(tmp_path, "tt", 2)
    (tmp_path / "tt_sample_2" / "run.log").write_text((tmp_path / "tt_sample_1" / "run.log").read_text())
    assert len(mismatch.collect(tmp_path, "tt", 2)) == 2
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.collect(tmp_path, "tt", 3)


def test_command_fails_without_parameters(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model", "linearity", str(tmp_path / "none.json"), str(MISMATCH),
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "no model parameters" in run.stderr


def test_make_target_fails_without_parameters(tmp_path):
    run = subprocess.run(["make", "-s", "model-linearity", f"PARAMS={tmp_path / 'none.json'}", f"MISMATCH={MISMATCH}"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "no parameters" in run.stderr
