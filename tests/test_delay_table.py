import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tables"))
import delay  # noqa: E402


def log(skip=None, twice=None, extra=""):
    lines = [f"{name} = {1.5 + index}e-09" for index, name in enumerate(delay.FIGURES) if name != skip]
    if twice:
        lines.append(f"{twice} = 9e-09")
    return "\n".join(lines) + "\n" + extra


def test_every_figure_is_read_with_its_value():
    values = delay.parse(log())
    assert [values[name] for name in delay.FIGURES] == pytest.approx([(1.5 + index) * 1e-9 for index in range(len(delay.FIGURES))])


def test_a_missing_or_repeated_figure_fails():
    with pytest.raises(ValueError, match="not printed once"):
        delay.parse(log(skip=delay.FIGURES[0]))
    with pytest.raises(ValueError, match="not printed once"):
        delay.parse(log(twice=delay.FIGURES[-1]))


def test_a_failed_measure_fails():
    with pytest.raises(ValueError, match="error"):
        delay.parse(log(extra=" meas tran t_on when v(out)=1.6 rise=1 failed!\n"))
