"""The datasheet's specification table by corner, from a signoff run's spec/values.csv.

python3 doc/spec_table.py build/signoff/illstore/spec/values.csv > table.md
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Which blocks each bench simulates extracted and which from their schematics. The slice is the one
# drawn block: a bench that holds it simulates its extracted netlist (fingers joined), and every
# other block of the bench is its schematic, which is why signoff labels those figures "on the
# schematic". A bench missing here fails the table rather than take a guessed label.
SLICE_PATH = "slice extracted; the other 60 followers, bias, readout schematic"
WITH_SHIFTERS = "slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic"
BLOCKS = {
    "pattern": "16 slices extracted; level shifters, bias, readout, kit buffers schematic; sequencer RTL",
    "power": "16 slices extracted; level shifters, bias, readout, kit buffers schematic; sequencer RTL",
    "inl": WITH_SHIFTERS, "supply": WITH_SHIFTERS, "supply_mismatch": WITH_SHIFTERS, "write_kick": WITH_SHIFTERS,
    "model": SLICE_PATH, "noise": SLICE_PATH, "droop": SLICE_PATH, "bandwidth": SLICE_PATH, "gain": SLICE_PATH,
    "startup": "slice extracted; bias, readout schematic", "sf1_track": WITH_SHIFTERS,
    "replica_loop": "slice extracted; bias, other replicas, readout schematic",
    "settle": "readout schematic, no slice", "loop": "readout schematic, no slice",
    "lvlshift": "level shifters, kit buffers schematic",
    "switch_stress": "track switch, its hold capacitor and follower, bias, replica, level shifter, kit buffer schematic; no slice",
    "logic_bench": "RTL", "logic_reset": "RTL", "flow": "OpenROAD",
}


def blocks(bench):
    if bench not in BLOCKS:
        raise KeyError(f"bench {bench} has no netlist entry in doc/spec_table.py")
    return BLOCKS[bench]


def rows():
    """Every spec row of the configuration and its included limits, in order."""
    found = []
    for path in ("signoff/illstore.limits.toml", "signoff/illstore.toml"):
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def values(path):
    """Figures by row and corner; a mismatch row keeps its worst sample against its bound."""
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] in ("", None):
                continue
            corner = record["where"].split()[0].rstrip(",")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def worst(row, figures):
    return max(figures) if "max" in row else min(figures)


def margin(row, figure):
    """The worst figure's distance from the limit as a share of it; a miss says so."""
    limit = row.get("max", row.get("min"))
    met = figure <= limit if "max" in row else figure >= limit
    if limit == 0:
        return "met" if met else "**missed**"
    share = (limit - figure) / limit if "max" in row else (figure - limit) / limit
    if met:
        return f"{100 * share:.0f}%"
    return f"**missed**, {figure / limit:.3g} x the limit"


def main(path):
    table = values(path)
    print("| row | limit | " + " | ".join(CORNERS) + " | worst | margin | netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for row in rows():
        figures = table.get(row["name"])
        if not figures:
            continue
        bench = row["figure"].split(".")[0]
        netlist = blocks(bench)
        limit = f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}"
        if row.get("statistic"):
            limit += f" ({row['statistic']})"
        by_corner = [f"{worst(row, figures[c]):.4g}" if c in figures else "" for c in CORNERS]
        every = [value for corner in figures.values() for value in corner]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        print(f"| {name}{unit} | {limit} | " + " | ".join(by_corner)
              + f" | {worst(row, every):.4g} | {margin(row, worst(row, every))} | {netlist} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
