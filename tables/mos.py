#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices at the illstore corners, and the follower's sizing checks."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {"tt": 27, "ss": -40, "ff": 125, "sf": 125, "fs": -40}
LENGTHS = {"nmos": [0.45, 1.0, 2.0, 4.0], "pmos": [0.4, 1.0, 2.0, 4.0]}
VSB = [0.0, 0.5, 1.0, 1.5, 2.0]
VDS = [0.25, 0.5, 1.0, 1.5]
WIDTH = 10.0
COLUMNS = "l_um,vsb,vds,vgs,id_w_ua_um,gm_id,gm_gds,ft_mhz,vth,vdsat"
OUT = Path(__file__).resolve().parent / "out"


def models(corner):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return f".lib {folder}/cornerMOShv.lib mos_{corner}\n"


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def sweep(corner, device):
    """One ngspice run: every length, VSB and VDS, VGS swept. Returns rows of COLUMNS."""
    sign = 1 if device == "nmos" else -1
    lengths = LENGTHS[device]
    names = [f"@n.x{index}.nsg13_hv_{device}" for index in range(len(lengths))]
    quantities = ["ids", "gm", "gds", "cgg", "vth", "vdss"]
    saved = " ".join(f"{name}[{quantity}]" for name in names for quantity in quantities)
    deck = [f"* gm/ID sweep {device} {corner}", models(corner), f".temp {CORNERS[corner]}",
            "VD d 0 0", "VG g 0 0", "VB b 0 0"]
    deck += [f"X{index} d g 0 b sg13_hv_{device} w={WIDTH}u l={length}u" for index, length in enumerate(lengths)]
    deck += [".control", f"save {saved}"]
    for vsb in VSB:
        for vds in VDS:
            deck += [f"alter VB dc={-sign * vsb}", f"alter VD dc={sign * vds}",
                     f"dc VG {sign * 0.2} {sign * 2.6} {sign * 0.01}", f"wrdata sweep_{vsb}_{vds}.txt {saved}"]
    deck += [".endc", ".end"]

    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        Path(folder, "deck.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or "error" in done.stdout.lower():
            sys.exit(f"ngspice failed for {device} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = []
        for vsb in VSB:
            for vds in VDS:
                data = np.loadtxt(Path(folder, f"sweep_{vsb}_{vds}.txt"))
                vgs = np.abs(data[:, 0])
                for index, length in enumerate(lengths):
                    ids, gm, gds, cgg, vth, vdsat = (np.abs(data[:, 2 * (index * len(quantities) + k) + 1])
                                                     for k in range(len(quantities)))
                    ids = np.maximum(ids, 1e-18)
                    rows += [np.column_stack([np.full_like(vgs, length), np.full_like(vgs, vsb), np.full_like(vgs, vds), vgs,
                                              ids / WIDTH * 1e6, gm / ids, gm / np.maximum(gds, 1e-15),
                                              gm / (2 * np.pi * cgg) / 1e6, vth, vdsat])]
        return np.vstack(rows)


def table(corner, device):
    path = OUT / f"{device}_{corner}.csv"
    if not path.exists():
        OUT.mkdir(exist_ok=True)
        np.savetxt(path, sweep(corner, device), delimiter=",", header=COLUMNS, comments="", fmt="%.6g")
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(data, length, vsb, vds, id_w, column):
    """A column at a current density (uA/um), interpolated in VSB between the table's points."""
    values = []
    for point in sorted(VSB, key=lambda v: abs(v - vsb))[:2]:
        rows = data[(data["l_um"] == length) & (data["vsb"] == point) & (data["vds"] == vds)]
        rows = rows[np.argsort(rows["id_w_ua_um"])]
        values.append((point, np.interp(np.log(id_w), np.log(rows["id_w_ua_um"]), rows[column])))
    (v0, y0), (v1, y1) = sorted(values)
    return y0 + (y1 - y0) * (vsb - v0) / (v1 - v0)


def source(data, vin, id_w, length=2.0, vds=1.0):
    """SF1's source for a gate voltage, with its body at VSSA."""
    out = vin - 1.0
    for _ in range(40):
        out = vin - lookup(data, length, min(max(out, 0.0), 2.0), vds, id_w, "vgs")
    return out


def checks():
    """SF1 at 2 uA in 20/2, sink 2 uA in 2/4, SF2 180 uA +-20% in 40/0.4 (body = source)."""
    for corner in CORNERS:
        nmos, pmos = table(corner, "nmos"), table(corner, "pmos")
        levels = np.linspace(1.6, 2.6, 11)
        sources = np.array([source(nmos, vin, 0.1) for vin in levels])
        fit = np.polyfit(levels, sources, 1)
        inl = np.max(np.abs(sources - np.polyval(fit, levels)))
        vsg2 = lookup(pmos, 0.4, 0.0, 0.5, 216 / 40, "vgs")
        sink_vdsat = lookup(nmos, 4.0, 0.0, 0.25, 1.0, "vdsat")
        print(f"{corner}: SF1 gain {fit[0]:.4f}, body-effect INL {inl * 1e3:.2f} mV (least squares 1.6..2.6 V); "
              f"S1 at 1.6 V {sources[0]:.3f} V (sink Vdsat {sink_vdsat:.3f} V); "
              f"bus at 2.6 V {sources[-1] + vsg2:.3f} V (SF2 Vsg {vsg2:.3f} V at 216 uA); "
              f"SF1 gm/ID {lookup(nmos, 2.0, 0.5, 1.0, 0.1, 'gm_id'):.1f}, sink gm/ID {lookup(nmos, 4.0, 0.0, 0.5, 1.0, 'gm_id'):.1f}, "
              f"SF2 gm/ID {lookup(pmos, 0.4, 0.0, 0.5, 4.5, 'gm_id'):.1f}")


if __name__ == "__main__":
    for corner in CORNERS:
        for device in LENGTHS:
            table(corner, device)
    checks()
