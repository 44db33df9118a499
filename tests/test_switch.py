import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).parent.parent / "tables"))
import switch  # noqa: E402
import switch_stress as stress  # noqa: E402

SUBCIRCUIT = """.subckt other A B
XQ A B B B sg13_hv_nmos w=1u l=1u
.ends other
.subckt trackswitch IN OUT WE WEB VDDA VSSA
* SWITCH PAIR
XN OUT GN IN VSSA sg13_hv_nmos w=2u l=0.6u ng=1 ; comment
XP OUT WEB IN VDDA sg13_hv_pmos w=1.3u l=0.5u ng=1
XCB TN BN cap_cmim w=8u l=8u
.ends trackswitch
"""


def test_the_switch_s_devices_are_read_with_their_terminals():
    found = stress.devices(SUBCIRCUIT)
    assert found == [("xn", "nmos", ["out", "gn", "in", "vssa"]), ("xp", "pmos", ["out", "web", "in", "vdda"]),
                     ("xcb", "mim", ["tn", "bn"])]


def test_an_unknown_model_or_no_subcircuit_fails():
    with pytest.raises(stress.BenchError):
        stress.devices(SUBCIRCUIT.replace("sg13_hv_pmos", "sg13_lv_pmos"))
    with pytest.raises(stress.BenchError):
        stress.devices(".subckt other A B\n.ends other\n")


def waves(**levels):
    return {name: np.array(values, dtype=float) for name, values in levels.items()}


def test_oxide_takes_the_larger_of_gate_to_source_and_gate_to_drain():
    # gate 5 V over a source at 2 V and a drain at 1.2 V: 3.8 V to the drain, in either terminal order
    volts = waves(d=[1.2, 1.2], g=[0.0, 5.0], s=[2.0, 2.0], b=[0.0, 0.0])
    assert stress.stress("nmos", ["d", "g", "s", "b"], volts)["oxide"] == pytest.approx(3.8)
    assert stress.stress("nmos", ["s", "g", "d", "b"], volts)["oxide"] == pytest.approx(3.8)
    assert stress.stress("nmos", ["d", "g", "s", "b"], volts)["vds"] == pytest.approx(0.8)


def test_forward_bias_has_the_sign_of_each_junction():
    # an n+ diffusion 0.4 V below its p bulk is forward; p+ diffusions 1.4 V and 0 V below their n well are not
    volts = waves(d=[-0.4], g=[0.0], s=[1.0], b=[0.0], well=[1.0], zero=[0.0])
    assert stress.stress("nmos", ["d", "g", "s", "b"], volts)["forward"] == pytest.approx(0.4)
    volts["0"] = volts["zero"]
    pmos = stress.stress("pmos", ["d", "g", "s", "well"], volts)
    assert pmos["forward"] == pytest.approx(0.0)
    assert pmos["junction"] == pytest.approx(1.4)
    # a p+ diffusion 0.5 V above its well is forward
    volts["s"] = np.array([1.5])
    assert stress.stress("pmos", ["d", "g", "s", "well"], volts)["forward"] == pytest.approx(0.5)


def test_the_worst_device_is_found_in_either_order():
    first = {"a": {"oxide": 3.1, "vds": 2.0}, "b": {"oxide": 3.4, "vds": 1.0}}
    second = dict(reversed(list(first.items())))
    for table in (first, second):
        result = stress.worst(table)
        assert result["oxide"] == (3.4, "b")
        assert result["vds"] == (2.0, "a")


def test_a_garbled_or_short_waveform_file_fails(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 nan\n")
    with pytest.raises(stress.BenchError):
        stress.read_table(path, ["a", "b"], 0.0)
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(stress.BenchError):
        stress.read_table(path, ["a", "b", "c"], 0.0)
    with pytest.raises(stress.BenchError):
        stress.read_table(path, ["a", "b"], 5e-9)


def test_one_delay_absorbs_a_common_lag_and_leaves_the_even_error():
    # rising samples (even index) lag 100 mV below VREF, falling ones 100 mV above, and every sample
    # sits 0.2 mV high: the delay takes the lag, the even error is the 0.2 mV
    lag, even = 0.1, 0.2e-3
    sign = np.array([1, -1] * 4, dtype=float)
    equivalent = 2.1 - sign * lag + even
    rising, falling = 2.0, 2.2
    # slow captures read back 1:1 with an offset of 5 mV
    fast = equivalent + 0.005
    mean, largest = switch.even_error(fast, np.full(8, rising + 0.005), np.full(8, falling + 0.005), rising, falling)
    assert mean == pytest.approx(even, abs=1e-9)
    assert largest == pytest.approx(even, abs=1e-9)
    # the sign of an even error that lowers every sample
    mean, _ = switch.even_error(fast - 2 * even, np.full(8, rising + 0.005), np.full(8, falling + 0.005), rising, falling)
    assert mean == pytest.approx(-even, abs=1e-9)
