import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import supply_paths  # noqa: E402


def log(terms, gain=1.66, skip=None, bad=None):
    lines = [f"chain_gain = {gain}"]
    for cell in range(4):
        if cell == skip:
            continue
        words = " ".join("x1" if (cell, part) == bad else f"{value}" for part, value in enumerate(terms[cell]))
        lines.append(f"cell {cell} terms_out_mv {words}")
    return "\n".join(lines) + "\n"


TERMS = [[0.3, 0.4, 0.6, -0.8], [0.0, 0.0, 0.0, 0.0], [-0.1, 0.2, 0.5, 0.1], [1.0, 0.0, 0.0, 2.0]]


def test_terms_come_back_by_cell_and_part():
    gain, values = supply_paths.parse(log(TERMS), "run")
    assert gain == pytest.approx(1.66)
    assert values[0] == pytest.approx([0.3, 0.4, 0.6, -0.8])
    assert values[3] == pytest.approx([1.0, 0.0, 0.0, 2.0])


def test_a_missing_or_garbled_cell_fails():
    with pytest.raises(supply_paths.BenchError, match="missing"):
        supply_paths.parse(log(TERMS, skip=2), "run")
    with pytest.raises(supply_paths.BenchError, match="unreadable"):
        supply_paths.parse(log(TERMS, bad=(1, 3)), "run")
    with pytest.raises(supply_paths.BenchError, match="missing"):
        supply_paths.parse(log(TERMS).replace("chain_gain", "gain"), "run")


def test_amplitudes_take_write_and_read_from_their_own_pairs():
    assert supply_paths.amplitudes([0.3, 0.4, 0.6, -0.8]) == pytest.approx((0.5, 1.0))
    assert supply_paths.amplitudes([0.6, -0.8, 0.3, 0.4]) == pytest.approx((1.0, 0.5))


def results(shares, floor):
    """Runs built as the floor plus each group's share; group 10 (all) the sum of the nine."""
    done = {0: (2.0, floor, "1")}
    for group in supply_paths.SPLIT:
        done[group] = (2.0, [[floor[c][p] + shares[group][c][p] for p in range(4)] for c in range(4)], "1")
    total = [[sum(shares[g][c][p] for g in supply_paths.SPLIT) for p in range(4)] for c in range(4)]
    done[supply_paths.ALL] = (2.0, [[floor[c][p] + total[c][p] for p in range(4)] for c in range(4)], "1")
    return done


def test_shares_add_as_phasors_less_the_floor():
    zero = [[0.0] * 4 for _ in range(4)]
    floor = [[0.05, -0.02, 0.01, 0.0] for _ in range(4)]
    shares = {group: zero for group in supply_paths.SPLIT}
    shares[5] = [[0.4, 0.0, 0.0, 0.6] for _ in range(4)]
    shares[6] = [[-0.4, 0.0, 0.0, 0.2] for _ in range(4)]
    text, share, total, raw = supply_paths.table(results(shares, floor))
    # the two write terms cancel; a sum of magnitudes would give 0.4 mV at the output
    assert supply_paths.amplitudes(total[0]) == pytest.approx((0.0, 0.8))
    assert supply_paths.amplitudes(share[supply_paths.ALL][2]) == pytest.approx((0.0, 0.8))
    assert supply_paths.amplitudes(share[5][1]) == pytest.approx((0.4, 0.6))
    # the raw sum carries the floor nine times against once
    assert raw[0][0] == pytest.approx(-8 * 0.05)
    row = next(line for line in text.splitlines() if line.startswith("bus sources"))
    assert row.split()[2:4] == ["0.200", "0.300"]      # input-referred over the gain of 2


def test_the_bus_group_takes_sources_cascodes_and_their_bias_diode():
    lines = {
        "XSOURCES SOURCES VBPR VDDA VDDA sg13_hv_pmos w=480u l=1u ng=20": "VDDABUS",
        "XCASCODES BUSS VBPC SOURCES VDDA sg13_hv_pmos w=480u l=0.5u ng=20": "VDDABUS",
        "XCASCODEBIAS VBPC VBPC VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1": "VDDABUS",
        "XTAPS0 TAPS0 VIRTUALS ON0 OFF0 VDDA VSSA readout_switch": "VDDA",
        "XPA OFF A VDDA VDDA sg13_hv_pmos w=1u l=0.4u": "VDDA",
    }
    for line, group in lines.items():
        assert supply_paths.network_group(line.split()) == group
