"""Supply paths (make supply-paths, outside CI): the supply bench's ripple on one VDDA group at a time.

The readout and the slice have one VDDA pin each, so this script copies the three subcircuits that
hold more than one group from the cells' netlist that signoff gives the run ($SIGNOFF_NETLIST, the
drawn slice's extraction where it is drawn) and gives each group its own pin: the slice's SF1
drains, gate-pmos wells, replica and wiring capacitance; the bias block's VBPR diode (the bus
sources' gate line) and the rest; the readout network's bus sources and its trim network. Each copy
is classified device by device from its terminals, and a VDDA terminal that no rule names stops
the run. The copies are written into the run's folder and never kept.

benches/supply_paths.sp is then run once with no group rippled, once a group and once with all,
each run in its own folder, one ngspice at a time unless SUPPLY_PATHS_JOBS says more
(SUPPLY_PATHS_GROUPS=5,6 runs only those groups, prints their errors and no table, and fails). Each run
gives every cell's error at the output, rippled segment against clean; the table prints them
input-referred over the all-groups run's chain gain, with the sum of the nine groups beside the
all-groups run, and the run with no ripple as the bench's own floor.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply_paths.sp"
GROUPS = ["none", "cells", "SF1 drains", "gate wells", "replica and bias", "bus sources",
          "OTA", "trim network", "write shifters", "select shifters", "all"]
SPLIT = list(range(1, 10))
ALL = 10
LEVELS = [1.6, 2.1, 2.6, 1.6]
HOLD = re.compile(r"_h[sr]$", re.I)


class BenchError(RuntimeError):
    pass


def subckt(text, name):
    """The lines of one subcircuit of the netlist, .subckt to .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"the cells' netlist has no subcircuit {name}")
    lines = match.group(0).splitlines()
    if any(line.startswith("+") for line in lines):
        raise BenchError(f"subcircuit {name} has continuation lines, which this split does not read")
    return lines


def split(lines, name, pins, classify):
    """A copy of a subcircuit named NAME with VDDA replaced by the pin that classify(words) gives each element."""
    header = lines[0].split()
    if "VDDA" not in header:
        raise BenchError(f"subcircuit {header[1]} has no VDDA pin")
    at = header.index("VDDA")
    out = [" ".join([header[0], name] + header[2:at] + pins + header[at + 1:])]
    counts = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or "VDDA" not in words:
            out.append(line)
            continue
        pin = classify(words)
        if pin is None:
            raise BenchError(f"{header[1]}: no group for the VDDA terminal of '{line.strip()}'")
        counts[pin] = counts.get(pin, 0) + 1
        out.append(" ".join(pin if word == "VDDA" else word for word in words))
    out.append(f".ends {name}")
    return out, counts


def mos(words):
    """(drain, gate, source, bulk, model) of a kit MOS line, or None."""
    if len(words) >= 6 and words[0][0] in "Xx" and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return words[1], words[2], words[3], words[4], words[5]
    return None


def slice_group(words):
    if words[0][0] in "Cc":
        return "VDDACELLS"                       # wiring capacitance to the VDDA track
    device = mos(words)
    if device is None:
        return None
    drain, gate, source, bulk, model = device
    terminals = [drain, gate, source, bulk]
    if any(net.lower().startswith("xreplica") for net in terminals) or gate == "VBP":
        return "VDDABIAS"                        # the slice's replica
    if model == "sg13_hv_nmos" and drain == "VDDA" and HOLD.search(gate) and "VDDA" not in (source, bulk):
        return "VDDASF1"
    if model == "sg13_hv_pmos" and bulk == "VDDA" and gate.upper().startswith("WEB") and "VDDA" not in (drain, source):
        return "VDDAWELLS"
    return None


def bias_group(words):
    device = mos(words)
    if device is None:
        return None
    _, gate, _, _, model = device
    if model == "sg13_hv_pmos" and gate == "VBPR":
        return "VDDABUS"                         # on the bus sources' gate line: its diode and the VBNR copy
    return "VDDA"


def network_group(words):
    device = mos(words)
    if device and device[4] == "sg13_hv_pmos" and device[0] in ("BUSS", "BUSR") and device[1] == "VBPR":
        return "VDDABUS"                         # a bus source
    return "VDDA"                                # the trim network: switches, dummies, decoder


def split_cells(netlist):
    """The split copies, and the count of VDDA elements each group got."""
    text = Path(netlist).read_text()
    slice_lines = subckt(text, "slice")
    if not any(mos(line.split()) for line in slice_lines):
        raise BenchError("the slice in the cells' netlist holds no transistors of its own: the split needs "
                         "the drawn slice's flat extraction (run without --schematic)")
    parts, counts = [], {}
    for lines, name, pins, classify in [
            (slice_lines, "slice_split", ["VDDACELLS", "VDDASF1", "VDDAWELLS", "VDDABIAS"], slice_group),
            (subckt(text, "bias"), "bias_split", ["VDDA", "VDDABUS"], bias_group),
            (subckt(text, "readout_network"), "readout_network_split", ["VDDA", "VDDABUS"], network_group)]:
        out, found = split(lines, name, pins, classify)
        parts += out + [""]
        counts[name] = found
    expected = {"slice_split": {"VDDASF1": 8, "VDDAWELLS": 8}, "bias_split": {"VDDABUS": 2},
                "readout_network_split": {"VDDABUS": 2}}
    for name, wanted in expected.items():
        for pin, number in wanted.items():
            if counts[name].get(pin, 0) != number:
                raise BenchError(f"{name}: {counts[name].get(pin, 0)} elements on {pin}, expected {number}")
    return "\n".join(parts) + "\n", counts


def deck(group, split_file):
    """The run's deck: the title, what signoff supplies, the split copies, then the bench."""
    lines = DECK.read_text().splitlines()
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            f".include {ROOT}/benches/busload.sp",
            f".include {split_file}"]
    body = [f".param group={group}" if line.startswith(".param group=") else line for line in lines[1:]]
    return "\n".join(head + body) + "\n"


def run(group, folder, split_file):
    """One group's run: the chain gain and each cell's error at the output (mV)."""
    where = folder / f"group_{group}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck(group, split_file))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    text = result.stdout
    if result.returncode != 0 or re.search(r"(?m)^Error|ERROR:|[Tt]imestep too small|aborted", text):
        raise BenchError(f"group {GROUPS[group]}: ngspice failed, see {where / 'run.log'}")
    gain = re.search(r"(?m)^chain_gain = (\S+)", text)
    errors = dict(re.findall(r"(?m)^cell (\d) error_out_mv (\S+)", text))
    cpu = re.search(r"(?m)^Transient analysis time = (\S+)", text)
    if not gain or sorted(errors) != ["0", "1", "2", "3"]:
        raise BenchError(f"group {GROUPS[group]}: readings missing, see {where / 'run.log'}")
    return float(gain.group(1)), [float(errors[str(cell)]) for cell in range(4)], cpu.group(1) if cpu else "?"


def table(results):
    """The table text: each run's error less the run with no ripple, input-referred, by cell and level.

    Every run carries the same floor (the bench's clean-against-rippled difference with no ripple at
    all), so nine single-group runs summed would carry it nine times against the all-groups run's once:
    each share is its run less that floor.
    """
    gain = results[ALL][0]
    floor = results[0][1]
    share = {group: [results[group][1][cell] - floor[cell] for cell in range(4)] for group in [ALL] + SPLIT}
    heads = [f"cell {cell}, {LEVELS[cell]} V" for cell in range(4)]
    lines = [f"{'VDDA group rippled':<22}" + "".join(f"{head:>16}" for head in heads)]

    def row(name, values):
        return f"{name:<22}" + "".join(f"{value / gain:>16.3f}" for value in values)

    for group in [ALL] + SPLIT:
        lines.append(row(GROUPS[group], share[group]))
    total = [sum(share[group][cell] for group in SPLIT) for cell in range(4)]
    lines.append(row("sum of the nine", total))
    lines.append(row("all less the sum", [share[ALL][cell] - total[cell] for cell in range(4)]))
    lines.append(row("none (the floor)", floor))
    raw = [results[ALL][1][cell] - sum(results[group][1][cell] for group in SPLIT) for cell in range(4)]
    lines.append(row("raw runs: all less sum", raw))
    return "\n".join(lines), share, total, raw


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    split_text, counts = split_cells(os.environ["SIGNOFF_NETLIST"])
    split_file = folder / "split.spice"
    split_file.write_text("* generated by benches/supply_paths.py from the cells' netlist of this run; not kept\n" + split_text)
    for name, found in counts.items():
        print(f"{name}: " + ", ".join(f"{pin} {number}" for pin, number in sorted(found.items())))
    jobs = int(os.environ.get("SUPPLY_PATHS_JOBS", "1"))
    groups = [0, ALL] + SPLIT
    if os.environ.get("SUPPLY_PATHS_GROUPS"):
        groups = [int(word) for word in os.environ["SUPPLY_PATHS_GROUPS"].split(",")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(groups, pool.map(lambda group: run(group, folder, split_file), groups)))
    for group in groups:
        print(f"group {group} ({GROUPS[group]}): chain gain {done[group][0]:.5f}, analysis {done[group][2]} s, "
              "cells' errors at the output " + " ".join(f"{value:.5g}" for value in done[group][1]) + " mV")
    if sorted(done) != sorted([0, ALL] + SPLIT):
        print("supply_paths: SUPPLY_PATHS_GROUPS left groups out, so no table", file=sys.stderr)
        sys.exit(1)
    text, share, total, raw = table(done)
    (folder / "supply_paths.txt").write_text(text + "\n")
    print(f"\nsupply paths at {os.environ.get('SIGNOFF_CORNER', '?')}, mV input-referred, rippled segment less clean, each "
          f"run less the run with no ripple; 50 mV at 1 MHz on one VDDA group at a time\n{text}")
    gain = done[ALL][0]
    print(f"all_worst_mv = {max(abs(value) for value in share[ALL]) / gain:.4g}")
    print(f"sum_miss_mv = {max(abs(share[ALL][cell] - total[cell]) for cell in range(4)) / gain:.4g}")
    print(f"raw_sum_miss_mv = {max(abs(value) for value in raw) / gain:.4g}")
    print(f"floor_mv = {max(abs(value) for value in done[0][1]) / gain:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"supply_paths: {error}", file=sys.stderr)
        sys.exit(1)
