import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import inl  # noqa: E402


def log(skip=None, bad=None):
    lines = ["Circuit: inl at gain code 8"]
    for cell in range(4):
        for index in range(9):
            if (cell, index) == skip:
                continue
            value = "garbage" if (cell, index) == bad else f"{0.2 * index - 0.8 + 0.001 * cell:.6e}"
            lines.append(f"reading {cell} {index} {value}")
    return "\n".join(lines) + "\n"


def test_readings_come_back_by_cell_in_level_order():
    readings = inl.parse(log())
    assert sorted(readings) == ["c0", "c1", "c2", "c3"]
    assert readings["c2"][0] == pytest.approx(-0.798)
    assert readings["c2"][8] == pytest.approx(0.802)


def test_a_missing_reading_fails_naming_cell_and_level():
    with pytest.raises(inl.BenchError, match="cell 3 level 2.1"):
        inl.parse(log(skip=(3, 4)))


def test_a_garbled_reading_fails():
    with pytest.raises(inl.BenchError, match="cell 1 level 5"):
        inl.parse(log(bad=(1, 5)))


def test_schedule_writes_before_reads_and_keeps_slots_apart():
    writes, reads = inl.schedule()
    for cell in range(4):
        for (on, sampled), (read_on, read_off) in zip(writes[cell], reads[cell]):
            assert sampled - on == pytest.approx(50e-9) and sampled < read_on
            assert read_off - read_on == pytest.approx(490e-9)
    starts = sorted(on for cell in range(4) for on, _ in reads[cell])
    assert min(b - a for a, b in zip(starts, starts[1:])) == pytest.approx(500e-9)


def test_each_run_sets_every_gain_line_and_ends_after_its_last_reading():
    for code in (0, 8, 15):
        commands = inl.run_commands(code)
        for bit in range(4):
            high = (code >> bit) & 1
            assert f"alter eg{bit} gain={high}" in commands
            assert f"alter egb{bit} gain={1 - high}" in commands
    _, reads = inl.schedule()
    last = max(on for cell in range(4) for on, _ in reads[cell]) + inl.SAMPLE_S
    assert last < inl.stop_s() <= last + 50e-9
