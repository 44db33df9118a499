import json
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).parent.parent / "rtl" / "sequencer.sv"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("yosys") / "sequencer.json"
    subprocess.run(["yosys", "-q", "-p", f"read_slang {RTL}; synth -top sequencer -flatten; write_json {out}"], check=True)
    return json.loads(out.read_text())["modules"]["sequencer"]


def drivers(module):
    driven = {}
    for cell in module["cells"].values():
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][port]:
                    driven[bit] = cell["type"]
    return driven


# A decode between the register and the pin can glitch two selects high at once.
@pytest.mark.parametrize("port", ["csel", "rsel", "we", "ptr", "endout"])
def test_every_output_bit_comes_straight_from_a_flip_flop(netlist, port):
    driven = drivers(netlist)
    kinds = [driven.get(bit, "no cell") for bit in netlist["ports"][port]["bits"]]
    assert all("DFF" in kind for kind in kinds), f"{port} bits driven by {sorted(set(kinds))}"
