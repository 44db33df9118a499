"""Power during readout: the macro's circuit from the power deck, plus the sequencer's own power from
the flow's report at tt (the routed netlist switching through one scan with CLKW running), which the
deck cannot see because the sequencer runs there as RTL in d_cosim."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402


def macro_mw(text):
    """The deck's one p_macro_mw line; none, two or a non-finite value fails."""
    found = re.findall(r"(?m)^p_macro_mw = (\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} p_macro_mw lines in run.log, not one")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"p_macro_mw = {found[0]} is not a power")
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        macro = macro_mw((folder / "run.log").read_text())
        sequencer = flow.parse_power_mw(flow.read(flow.REPORTS / f"{flow.POWER_CORNER}.rpt"))
    except (flow.FlowError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"p_sequencer_mw = {sequencer:.4f}")
    print(f"p_read_mw = {macro + sequencer:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
