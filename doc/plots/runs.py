"""Run folders of make datasheet-plots and what each run says about itself."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/datasheet"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class RunError(RuntimeError):
    pass


def folders(bench, out=None):
    """Each corner's run folder of one signoff sim call, in corner order; none found is an error."""
    base = Path(out) if out else RUNS / bench
    found = {corner: base / "spec" / bench / corner for corner in CORNERS if (base / "spec" / bench / corner).is_dir()}
    if not found:
        raise RunError(f"no runs of {bench} under {base}/spec/{bench}; run make datasheet-plots")
    return found


def text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: unreadable ({error})") from None


def netlist(bench, out=None):
    """What the bench simulated, read from a run's cells: the drawn slice extracted or schematic."""
    base = Path(out) if out else RUNS / bench
    cells = sorted((base / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise RunError(f"no cells.spice of {bench} under {base}")
    source = text(cells[0])
    body = re.search(r"^\.subckt slice\b(.*?)^\.ends", source, re.I | re.M | re.S)
    if not body:
        return "schematic (no slice in the bench)"
    if re.search(r"\bxc0_\w+", body.group(1)):
        return "extracted slice, rest schematic"
    return "schematic"


def number(pattern, source, name):
    """The first group of a pattern as a float; a missing or unreadable figure is an error."""
    match = re.search(pattern, source, re.M)
    if not match:
        raise RunError(f"{name}: no line matches {pattern!r}")
    try:
        return float(match.group(1))
    except ValueError:
        raise RunError(f"{name}: unreadable figure {match.group(1)!r}") from None
