import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import pattern  # noqa: E402

VDDA, VDDD, SLOT, START = 3.3, 1.2, 500e-9, 1e-6


def make_run(pointer=5, error_at=None, error_v=0.0, swap=False, clash=False, end="after", settle=False):
    """A scan as the deck would leave it: 1 ns grid, a gap of 10 ns between selects."""
    time = np.arange(0, START + 65 * SLOT + 1e-6, 1e-9)
    grid = {"time": time, "vdiff": np.zeros_like(time), "endout": np.zeros_like(time)}
    for c in range(4):
        grid[f"rsel{c}"] = np.zeros_like(time)
    for k in range(16):
        grid[f"csel{k}"] = np.zeros_like(time)
    for bit in range(4):
        grid[f"ptr{bit}"] = np.full_like(time, VDDD * ((pointer >> bit) & 1))
    cells = {(c, k): (0.45 * np.sin(c * 16 + k), 0.45 * np.sin(c * 16 + k) + pattern.VREF_V) for c in range(4) for k in range(16)}
    order = [(step // 16, (pointer + step) % 16) for step in range(64)]
    if swap:
        order[3], order[4] = order[4], order[3]
    previous = -1.0
    for step, (c, k) in enumerate(order):
        on, off = START + step * SLOT, START + (step + 1) * SLOT - 10e-9
        inside = (time >= on) & (time < off)
        grid[f"rsel{c}"][inside] = VDDA
        grid[f"csel{k}"][inside] = VDDA
        value = 2.1 * cells[c, k][0] + 0.02 + (error_v * 2.1 if (c, k) == error_at else 0.0)
        if settle:
            # settles from the last slot with a 40 ns time constant: right at 400 ns, wrong at 150 ns
            grid["vdiff"][inside] = value + (previous - value) * np.exp(-(time[inside] - on) / 40e-9)
        else:
            grid["vdiff"][inside] = value
        previous = value
    if clash:
        grid["csel0"][(time > START + 2.2 * SLOT) & (time < START + 2.2 * SLOT + 5e-9)] = VDDA
    end_at = {"after": START + 64 * SLOT, "early": START + 60 * SLOT}.get(end)
    if end_at is not None:
        grid["endout"][(time >= end_at) & (time < end_at + SLOT)] = VDDD
    return grid, cells


def judge(**case):
    grid, cells = make_run(**case)
    return pattern.judge(grid, cells, VDDA, VDDD, settled=set())


def test_clean_run_has_no_error():
    errors, worst, report, _ = judge()
    assert errors == 0 and worst < 1e-6
    assert "pointer = 5" in report


def test_error_just_over_the_limit_counts_and_just_under_does_not():
    assert judge(error_at=(2, 7), error_v=0.015)[0] == 1
    assert judge(error_at=(2, 7), error_v=0.008)[0] == 0


def test_reading_is_taken_400_ns_after_the_select_edge():
    assert judge(settle=True)[0] == 0
    grid, cells = make_run(settle=True)
    pattern_delay = pattern.SAMPLE_DELAY_S
    try:
        pattern.SAMPLE_DELAY_S = 150e-9
        assert pattern.judge(grid, cells, VDDA, VDDD, settled=set())[0] > 0
    finally:
        pattern.SAMPLE_DELAY_S = pattern_delay


def test_out_of_order_slots_count():
    assert judge(swap=True)[0] == 2


def test_two_selects_high_count():
    assert judge(clash=True)[0] >= 1


@pytest.mark.parametrize("end", ["early", None])
def test_missing_or_early_end_counts(end):
    assert judge(end=end)[0] == 1


def test_pointer_sets_the_expected_order():
    grid, cells = make_run(pointer=11)
    for bit in range(4):
        grid[f"ptr{bit}"][:] = VDDD * ((3 >> bit) & 1)
    assert pattern.judge(grid, cells, VDDA, VDDD, settled=set())[0] > 60


def test_written_value_far_from_source_counts_on_settled_channels():
    grid, cells = make_run()
    cells[1, 4] = (cells[1, 4][0], cells[1, 4][1] + 0.02)
    assert pattern.judge(grid, cells, VDDA, VDDD, settled={1})[0] == 1
    assert pattern.judge(grid, cells, VDDA, VDDD, settled={0})[0] == 0


def test_garbled_or_missing_input_fails(tmp_path):
    (tmp_path / "pattern.dat").write_text("volts a b\n1 2 3\n")
    with pytest.raises(pattern.PatternError):
        pattern.read_grid(tmp_path / "pattern.dat")
    with pytest.raises(pattern.PatternError):
        pattern.read_grid(tmp_path / "absent.dat")
    (tmp_path / "run.log").write_text("cell 0 0 0.1 0.1\n")
    with pytest.raises(pattern.PatternError, match="63 cells"):
        pattern.read_cells(tmp_path / "run.log")


def test_no_scan_fails():
    grid, cells = make_run()
    for k in range(16):
        grid[f"csel{k}"][:] = 0
    with pytest.raises(pattern.PatternError, match="never ran"):
        pattern.judge(grid, cells, VDDA, VDDD, settled=set())


def test_power_up_and_reset_are_not_judged():
    grid, cells = make_run()
    early = grid["time"] < 0.5e-6
    grid["csel0"][early] = VDDA
    grid["csel1"][early] = VDDA
    grid["endout"][(grid["time"] > 0.1e-6) & early] = VDDD
    assert pattern.judge(grid, cells, VDDA, VDDD, settled=set(), start=0.6e-6)[0] == 0
    assert pattern.judge(grid, cells, VDDA, VDDD, settled=set(), start=0.0)[0] == 2


def test_the_judged_start_must_be_printed_once(tmp_path):
    (tmp_path / "run.log").write_text("judged from 2.3e-6\n")
    assert pattern.read_start(tmp_path / "run.log") == pytest.approx(2.3e-6)
    (tmp_path / "run.log").write_text("nothing\n")
    with pytest.raises(pattern.PatternError):
        pattern.read_start(tmp_path / "run.log")
