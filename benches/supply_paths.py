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
(SUPPLY_PATHS_GROUPS=5,6 runs only those groups, prints their terms and no table, and fails). Each
run gives every cell's two terms at the output, rippled segments against clean: the one frozen at
the write and the one at the reading, each at two ripple phases 90 degrees apart. The terms of one
cell add as phasors, so the groups' shares are summed component by component; the table prints
each term's amplitude input-referred over the all-groups run's chain gain, with the sum of the nine
groups beside the all-groups run, and the run with no ripple as the bench's own floor.
"""

import math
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
    if device and device[4] == "sg13_hv_pmos" and device[1] in ("VBPR", "VBPC"):
        return "VDDABUS"                         # a bus source, its cascode or the cascode's bias diode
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
                "readout_network_split": {"VDDABUS": 5}}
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


def parse(text, name):
    """(chain gain, each cell's [write third, write fourth, read third, read fourth] in mV) from a run's log."""
    gain = re.search(r"(?m)^chain_gain = (\S+)", text)
    terms = {cell: words.split() for cell, words in re.findall(r"(?m)^cell (\d) terms_out_mv (.*)$", text)}
    if not gain or sorted(terms) != ["0", "1", "2", "3"] or any(len(words) != 4 for words in terms.values()):
        raise BenchError(f"{name}: readings missing")
    try:
        values = [[float(word) for word in terms[str(cell)]] for cell in range(4)]
        chain_gain = float(gain.group(1))
    except ValueError:
        raise BenchError(f"{name}: an unreadable term") from None
    if not all(math.isfinite(value) for terms in values for value in terms) or not math.isfinite(chain_gain):
        raise BenchError(f"{name}: a non-finite term")
    return chain_gain, values


def run(group, folder, split_file):
    """One group's run: the chain gain, each cell's terms at the output (mV) and the analysis time."""
    where = folder / f"group_{group}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck(group, split_file))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    text = result.stdout
    if result.returncode != 0 or re.search(r"(?m)^Error|ERROR:|[Tt]imestep too small|aborted", text):
        raise BenchError(f"group {GROUPS[group]}: ngspice failed, see {where / 'run.log'}")
    gain, values = parse(text, f"group {GROUPS[group]} ({where / 'run.log'})")
    cpu = re.search(r"(?m)^Transient analysis time = (\S+)", text)
    return gain, values, cpu.group(1) if cpu else "?"


def less(one, other):
    """Each cell's four components of one run less another's."""
    return [[one[cell][part] - other[cell][part] for part in range(4)] for cell in range(4)]


def amplitudes(terms):
    """(write, read) amplitudes of one cell's four components: write and read, each at two phases."""
    return math.hypot(terms[0], terms[1]), math.hypot(terms[2], terms[3])


def table(results):
    """The table text: each run's terms less the run with no ripple, input-referred, by cell and level.

    Every run carries the same floor (the bench's clean-against-rippled difference with no ripple at
    all), so nine single-group runs summed would carry it nine times against the all-groups run's once:
    each share is its run less that floor, component by component.
    """
    gain = results[ALL][0]
    floor = results[0][1]
    share = {group: less(results[group][1], floor) for group in [ALL] + SPLIT}
    heads = [f"{term} {cell}, {LEVELS[cell]} V" for cell in range(4) for term in ("write", "read")]
    lines = [f"{'VDDA group rippled':<22}" + "".join(f"{head:>15}" for head in heads)]

    def row(name, terms):
        values = [value for cell in range(4) for value in amplitudes(terms[cell])]
        return f"{name:<22}" + "".join(f"{value / gain:>15.3f}" for value in values)

    for group in [ALL] + SPLIT:
        lines.append(row(GROUPS[group], share[group]))
    total = [[sum(share[group][cell][part] for group in SPLIT) for part in range(4)] for cell in range(4)]
    lines.append(row("sum of the nine", total))
    lines.append(row("all less the sum", less(share[ALL], total)))
    lines.append(row("none (the floor)", floor))
    raw_total = [[sum(results[group][1][cell][part] for group in SPLIT) for part in range(4)] for cell in range(4)]
    raw = less(results[ALL][1], raw_total)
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
              "cells' write and read terms at the output, third and fourth segments: "
              + "; ".join(" ".join(f"{value:.5g}" for value in terms) for terms in done[group][1]) + " mV")
    if sorted(done) != sorted([0, ALL] + SPLIT):
        print("supply_paths: SUPPLY_PATHS_GROUPS left groups out, so no table", file=sys.stderr)
        sys.exit(1)
    text, share, total, raw = table(done)
    (folder / "supply_paths.txt").write_text(text + "\n")
    print(f"\nsupply paths at {os.environ.get('SIGNOFF_CORNER', '?')}, mV input-referred: the amplitudes of the term "
          f"frozen at the write and the term at the reading, rippled segments less clean, each run less the run with "
          f"no ripple; 50 mV at 1 MHz on one VDDA group at a time\n{text}")
    gain = done[ALL][0]

    def worst(terms):
        return max(sum(amplitudes(terms[cell])) for cell in range(4)) / gain

    def largest(terms):
        return max(max(amplitudes(terms[cell])) for cell in range(4)) / gain

    print(f"all_worst_mv = {worst(share[ALL]):.4g}")
    print(f"sum_miss_mv = {largest(less(share[ALL], total)):.4g}")
    print(f"raw_sum_miss_mv = {largest(raw):.4g}")
    print(f"floor_mv = {largest(done[0][1]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"supply_paths: {error}", file=sys.stderr)
        sys.exit(1)
