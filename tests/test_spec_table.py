import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))
import spec_table  # noqa: E402


def test_margin_follows_the_bound_s_side():
    assert spec_table.margin({"max": 0.4}, 0.2) == "50%"
    assert spec_table.margin({"min": 40}, 60) == "50%"
    assert spec_table.margin({"max": 0.5}, 0.75).startswith("**missed**, 1.5 x")
    assert spec_table.margin({"min": 0}, 0.12) == "met"
    assert spec_table.margin({"min": 0}, -0.1) == "**missed**"


def test_worst_is_the_largest_against_a_max_and_the_least_against_a_min():
    assert spec_table.worst({"max": 1}, [0.2, 0.5, 0.3]) == 0.5
    assert spec_table.worst({"min": 1}, [3.0, 2.0, 4.0]) == 2.0


def test_samples_keep_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndroop,ff temp=125,0.53,mV,schematic\n"
                    "supply_error_mismatch,fs sample 2,0.66,mV,schematic\nsupply_error_mismatch,fs sample 1,0.72,mV,schematic\n")
    table = spec_table.values(path)
    assert table["droop"] == {"ff": [0.53]}
    assert sorted(table["supply_error_mismatch"]["fs"]) == [0.66, 0.72]


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndroop,ff,garbage,mV,schematic\n")
    with pytest.raises(ValueError):
        spec_table.values(path)


def test_every_bench_of_a_row_names_its_blocks():
    for row in spec_table.rows():
        assert spec_table.blocks(row["figure"].split(".")[0])


def test_a_bench_without_an_entry_fails():
    with pytest.raises(KeyError):
        spec_table.blocks("nobench")
