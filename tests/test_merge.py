import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import merge  # noqa: E402

FINGERS = [
    ".subckt half IN G H VSSA\n",
    "X0 IN G H VSSA sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0\n",
    "X1 H G IN VSSA sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0\n",
    "X2 H VSSA cap_cmim l=25.77u w=25.77u\n",
    "Cw0 H VSSA 1.1e-14\n",
    ".ends half\n",
]


def test_fingers_join_with_their_areas_in_one_orientation():
    text, count = merge.merge(FINGERS)
    assert count == 1
    (device,) = [line for line in text if "sg13_hv_nmos" in line]
    words = device.split()
    assert words[1:6] == ["H", "G", "IN", "VSSA", "sg13_hv_nmos"]
    sizes = dict(word.split("=") for word in words[6:])
    assert sizes["ng"] == "2" and sizes["l"] == "0.45u"
    assert [float(sizes[name]) for name in ("w", "ad", "as", "pd", "ps")] == pytest.approx([4e-6, 1.36e-12, 0.76e-12, 9.36e-6, 4.76e-6])


def test_capacitors_and_other_lines_are_kept():
    text, _ = merge.merge(FINGERS)
    assert FINGERS[3] in text and FINGERS[4] in text and text[0] == FINGERS[0] and text[-1] == FINGERS[-1]


def test_different_lengths_stay_apart():
    other = FINGERS[2].replace("l=0.45u", "l=0.9u")
    _, count = merge.merge(FINGERS[:2] + [other])
    assert count == 2


def test_an_unread_value_or_a_multi_finger_device_fails():
    with pytest.raises(ValueError, match="unread value"):
        merge.merge([FINGERS[1].replace("w=2u", "w=2x")])
    with pytest.raises(ValueError, match="multi-finger"):
        merge.merge([FINGERS[1].replace("pre_layout=0", "ng=2")])
