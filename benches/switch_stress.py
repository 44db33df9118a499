"""Switch stress: the largest voltage across each rated terminal pair of every device of the track
switch and its boot circuit over write cycles, against the kit's ratings.

Ratings, from the SG13G2 Process Specification, sections 2.4 (HV-NMOS), 2.5 (HV-PMOS) and 2.12 (MIM
capacitor): gate oxide VGS at most 3.3 V, drain-source breakdown BVDSS at least 5.3 V, well and
substrate junction breakdown 12 V, MIM breakdown at least 15 V. The oxide rating is held against
both gate-source and gate-drain, since a switch's source and drain trade places. No junction may be
forward-biased by more than 0.3 V.

Two switches, a signal half on the input and a reference half on VREF, each onto its hold capacitor
and follower, are written through the macro's write-enable level shifter from a kit buffer. The
input writes 2.6 V, then 1.6 V, then 2.6 V, and moves to the other end of the range while the
switch holds, so every pair sees its largest voltage.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SWITCH = ROOT / "spice/trackswitch.sp"
RATINGS = {"oxide": 3.3, "vds": 5.3, "junction": 12.0, "mim": 15.0, "forward": 0.3}
INSTANCES = {"xsignal": "vin", "xreference": "vref"}
# host write enable high (ns): the switch tracks in each window and holds between them. The first write
# brings the hold nodes from the operating point's 0 V to the range; the figures are taken from its end.
TRACKS = [(20, 70), (120, 170), (220, 270)]
JUDGED_FROM_NS = 75
# input level (V) from each time (ns)
INPUT = [(0, 2.6), (90, 1.6), (190, 2.6), (290, 1.6)]
STOP_NS = 340
EDGE_NS = 0.1


class BenchError(RuntimeError):
    pass


def devices(text):
    """(name, kind, terminals) of each MOS and MIM capacitor of the switch subcircuit."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "trackswitch":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if word.startswith(("sg13_hv_", "cap_cmim"))), None)
            if model is None:
                raise BenchError(f"unknown device line in the switch: {line}")
            count = 4 if model.startswith("sg13_hv_") else 2
            kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "cap_cmim": "mim"}.get(model)
            if kind is None:
                raise BenchError(f"unknown model {model} in the switch")
            found.append((words[0].lower(), kind, [word.lower() for word in words[1:1 + count]]))
    if not found:
        raise BenchError("no device found in the trackswitch subcircuit")
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value if isinstance(value, str) else f'{value:.6g}'}" for time, value in points) + ")"


def host_points(high):
    points = [(0, 0)]
    for start, stop in TRACKS:
        points += [(start, 0), (start + EDGE_NS, high), (stop, high), (stop + EDGE_NS, 0)]
    return points


def input_points():
    points = [(0, INPUT[0][1])]
    for (time, level), (_, before) in zip(INPUT[1:], INPUT):
        points += [(time, before), (time + 1, level)]
    return points


def node(instance, name):
    """A node of the switch as the deck sees it: a port of the instance, or an inner node."""
    ports = {"in": INSTANCES[instance], "out": f"h{instance[1]}", "we": "we", "web": "web",
             "vdda": "vdda", "vssa": "0"}
    return ports.get(name, f"{instance}.{name}")


def deck(switch_devices):
    saved = sorted({node(instance, terminal) for instance in INSTANCES
                    for _, _, terminals in switch_devices for terminal in terminals} - {"0"})
    lines = ["switch stress: two halves written through the write-enable shifter",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             "* The hold nodes float at the operating point: 10 Tohm from every node defines them.",
             ".option rshunt=1e13",
             "VDDA vdda 0 {vdd}",
             "VDDD vddd 0 {vddd}",
             "VREF vref 0 2.1",
             "IBIAS vdda ibias 10u",
             "XBIAS ibias vbp vbpr vbnr vdda 0 bias",
             "XREPLICA vref vbp vbn vdda 0 replica",
             f"VSOURCE source 0 {pwl(input_points())}",
             "RSOURCE source vin 200",
             f"VWEL wel 0 {pwl(host_points('{vddd}'))}",
             "XBUFFER bwe wel vddd 0 sg13g2_buf_1",
             "XSHIFTER bwe we web vddd vdda 0 lvlshift delay=28u",
             "XLINEWE we 0 cparasitic c=0.2p",
             "XLINEWEB web 0 cparasitic c=0.15p",
             "VOFF off 0 0",
             "VBUS bus 0 {vdd}"]
    for instance, source in INSTANCES.items():
        hold = f"h{instance[1]}"
        lines += [f"{instance.upper()} {source} {hold} we web vdda 0 trackswitch",
                  f"XCAP{instance[1:].upper()} {hold} 0 cap_cmim w=25.77u l=25.77u",
                  f"XFOLLOWER{instance[1:].upper()} {hold} vbn we off off bus vdda 0 follower"]
    lines += [".control", "set num_threads=1", f"save {' '.join(f'v({name})' for name in saved)}",
              f"tran 0.05n {STOP_NS}n", f"wrdata stress.txt {' '.join(f'v({name})' for name in saved)}",
              "rusage totiter tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def read_table(path, names, start_s):
    """Columns of wrdata's file by node name from start_s on; each column is time, value."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: {data.shape[1]} columns where {2 * len(names)} were saved")
    data = data[data[:, 0] >= start_s]
    if len(data) < 2:
        raise BenchError(f"{path.name} ends before {start_s * 1e9:.0f} ns")
    return {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def stress(kind, terminals, volts):
    """The largest voltage of each rated pair of one device over the run, from its terminals' waveforms."""
    if kind == "mim":
        top, bottom = (volts[name] for name in terminals)
        return {"mim": float(np.max(np.abs(top - bottom)))}
    drain, gate, source, bulk = (volts[name] for name in terminals)
    sign = 1 if kind == "nmos" else -1
    # a junction is forward-biased when a diffusion sits past its well: below it for n+ in p, above for p+ in n
    junctions = np.array([sign * (bulk - drain), sign * (bulk - source)])
    figures = {"oxide": float(np.max(np.maximum(np.abs(gate - source), np.abs(gate - drain)))),
               "vds": float(np.max(np.abs(drain - source))),
               "junction": float(max(np.max(-junctions), 0.0)),
               "forward": float(np.max(junctions))}
    if kind == "pmos":
        # the well against the substrate at VSSA
        figures["forward"] = max(figures["forward"], float(np.max(volts["0"] - bulk)))
    return figures


def worst(table):
    """The largest figure of each rating over every device, with the device that sets it."""
    result = {}
    for device, figures in table.items():
        for rating, value in figures.items():
            if rating not in result or value > result[rating][0]:
                result[rating] = (value, device)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        switch_devices = devices(SWITCH.read_text())
        text, saved = deck(switch_devices)
        (folder / "stress.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "stress.log").write_text(result.stdout + result.stderr)
        if result.returncode or re.search(r"(?im)^\s*error|simulation (aborted|interrupted)|too small", result.stdout):
            raise BenchError("the stress deck failed; see stress.log")
        volts = read_table(folder / "stress.txt", saved, JUDGED_FROM_NS * 1e-9)
        volts["0"] = np.zeros_like(next(iter(volts.values())))
        table = {f"{instance}.{name}": stress(kind, [node(instance, terminal) for terminal in terminals], volts)
                 for instance in INSTANCES for name, kind, terminals in switch_devices}
    except (BenchError, OSError, ValueError) as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 1
    for device, figures in table.items():
        print(device + ": " + ", ".join(f"{rating} {value:.3f} V" for rating, value in figures.items()))
    largest = worst(table)
    for rating, (value, device) in largest.items():
        print(f"largest {rating}: {value:.3f} V at {device} against {RATINGS[rating]} V")
    print(f"oxide_v = {largest['oxide'][0]:.4f}")
    print(f"oxide_over_vdda_v = {largest['oxide'][0] - vdd:.4f}")
    print(f"vds_v = {largest['vds'][0]:.4f}")
    print(f"junction_v = {largest['junction'][0]:.4f}")
    print(f"forward_v = {largest['forward'][0]:.4f}")
    print(f"mim_v = {largest['mim'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
