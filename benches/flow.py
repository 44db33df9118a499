"""Flow bench: the sequencer's figures from its own run through the kit's stock OpenROAD flow.

flow/run.sh (make flow) routes rtl/sequencer.sv in build/flow and times the result in one OpenROAD
session for each corner (flow/report.tcl): build/flow/report/CORNER.rpt with its worst slacks and
electrical violation counts, CORNER.sdc with the constraints as the timer held them (write_sdc),
and at tt the power of one readout scan from a simulation of the routed netlist (flow/scan_tb.v).
The detailed router's log and DRC report give the routing violations.

Prints violations (routing DRC plus max slew, capacitance and fanout at slow and fast),
setup_slack_ns and hold_slack_ns (worst of slow and fast), derate_pct (the smaller of the early
and late derates that the timer held at both corners) and power_mw (tt, during the scan). A missing
report or a section that can't be read stops it with a message and exit status 1.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "report"
ORFS_LOGS = WORK / "logs" / "ihp-sg13g2" / "sequencer" / "base"
ORFS_REPORTS = WORK / "reports" / "ihp-sg13g2" / "sequencer" / "base"
TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "tt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def sections(text):
    """{name: body} of a flow/report.tcl report, split on its '==== name' lines."""
    found = {}
    parts = re.split(r"^==== (\S+)[ \t]*$", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise FlowError(f"section {name} twice")
        found[name] = body
    return found


def section(text, name):
    found = sections(text)
    if name not in found:
        raise FlowError(f"no section {name}")
    return found[name]


def one(pattern, text, what):
    hits = re.findall(pattern, text, flags=re.M)
    if len(hits) != 1:
        raise FlowError(f"{what}: found {len(hits)} times, not once")
    return hits[0]


def parse_corner(text):
    """The corner's name, worst setup and hold slack (ns) and its electrical violation counts."""
    corner = one(r"^corner = (\S+)\s*$", text, "corner")
    slacks = section(text, "worst_slack")
    electrical = section(text, "electrical")
    figures = {
        "corner": corner,
        "setup_slack_ns": float(one(rf"^worst slack max ({NUMBER})\s*$", slacks, f"{corner}: worst slack max")),
        "hold_slack_ns": float(one(rf"^worst slack min ({NUMBER})\s*$", slacks, f"{corner}: worst slack min")),
    }
    for kind in ("slew", "cap", "fanout"):
        figures[f"max_{kind}"] = int(one(rf"^max {kind} violation count (\d+)\s*$", electrical,
                                         f"{corner}: max {kind} violation count"))
    return figures


def parse_derate(sdc):
    """The OCV derate in percent that an SDC written by the timer holds: the smaller of 1 - early
    and late - 1 over its set_timing_derate lines. Both an early and a late one must be there."""
    early, late = [], []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(values) != 1:
            raise FlowError(f"set_timing_derate line not understood: {line.strip()}")
        if "-early" in words:
            early.append(float(values[0]))
        elif "-late" in words:
            late.append(float(values[0]))
        else:
            raise FlowError(f"set_timing_derate with neither -early nor -late: {line.strip()}")
    if not early or not late:
        raise FlowError("no early and late set_timing_derate in the timer's SDC")
    return round(100 * min(1 - max(early), min(late) - 1), 3)


def parse_power_mw(text):
    """The total power of report_power's Total line, in mW. Every pin's activity must come from the
    scan's VCD: a pin left to the timer's default activity would make the figure a guess."""
    activity = section(text, "activity")
    annotated = int(one(r"^vcd\s+(\d+)\s*$", activity, "activity: vcd count"))
    unannotated = int(one(r"^unannotated\s+(\d+)\s*$", activity, "activity: unannotated count"))
    if annotated == 0 or unannotated != 0:
        raise FlowError(f"activity: {annotated} pins from the VCD, {unannotated} unannotated")
    body = section(text, "power")
    total = one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", body, "power: Total line")
    return float(total[3]) * 1e3


def parse_route(log, drc):
    """The detailed router's last violation count; its DRC report must list as many."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line")
    count = int(counts[-1])
    listed = len(re.findall(r"violation type:", drc))
    if listed != count:
        raise FlowError(f"route: the log's last count is {count} but the DRC report lists {listed}")
    return count


def combine(corners, derates, power_mw, route_violations):
    """The bench's figures from each timed corner's figures and derate."""
    names = sorted(figures["corner"] for figures in corners)
    if names != sorted(TIMED_CORNERS):
        raise FlowError(f"timed corners {names}, not {sorted(TIMED_CORNERS)}")
    if len(derates) != len(TIMED_CORNERS):
        raise FlowError("a derate for each timed corner is needed")
    electrical = sum(figures[f"max_{kind}"] for figures in corners for kind in ("slew", "cap", "fanout"))
    return {
        "violations": route_violations + electrical,
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners),
        "derate_pct": min(derates),
        "power_mw": power_mw,
    }


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing: run make flow")
    return path.read_text()


def measure():
    corners, derates = [], []
    for corner in TIMED_CORNERS:
        figures = parse_corner(read(REPORTS / f"{corner}.rpt"))
        if figures["corner"] != corner:
            raise FlowError(f"{corner}.rpt is the report of corner {figures['corner']}")
        corners.append(figures)
        derates.append(parse_derate(read(REPORTS / f"{corner}.sdc")))
        print(f"{corner}: setup {figures['setup_slack_ns']} ns, hold {figures['hold_slack_ns']} ns, "
              f"max slew/cap/fanout violations {figures['max_slew']}/{figures['max_cap']}/{figures['max_fanout']}, "
              f"derate {derates[-1]:g}%", file=sys.stderr)
    power_text = read(REPORTS / f"{POWER_CORNER}.rpt")
    if parse_corner(power_text)["corner"] != POWER_CORNER:
        raise FlowError(f"{POWER_CORNER}.rpt is not the report of corner {POWER_CORNER}")
    power_mw = parse_power_mw(power_text)
    route = parse_route(read(ORFS_LOGS / "5_2_route.log"), read(ORFS_REPORTS / "5_route_drc.rpt"))
    print(f"routing DRC violations {route}", file=sys.stderr)
    return combine(corners, derates, power_mw, route)


def main():
    try:
        figures = measure()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
