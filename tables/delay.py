#!/usr/bin/env python3
"""Delay table of the level shifter at the five corners, simulated in ngspice."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# name, process, VDDA, temperature, VDDD, resistor and capacitor corner
CORNERS = [
    ("tt", "tt", 3.3, 27, 1.2, "typ"),
    ("ss", "ss", 3.0, -40, 1.08, "wcs"),
    ("ff", "ff", 3.6, 125, 1.32, "bcs"),
    ("sf", "sf", 3.0, 125, 1.08, "wcs"),
    ("fs", "fs", 3.0, -40, 1.08, "bcs"),
]

FIGURES = ["on_delay_ns", "off_delay_ns", "overlap_ns", "rise_ns", "fall_ns"]

DECK = """level shifter delay at {name}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.include {stdcell}
.include {shifter}
.option reltol=1e-4 method=gear
.temp {temp}

VDDA vdda 0 {vdda}
VDDD vddd 0 {vddd}

* channel a hands over to channel b at 20 ns
VA ina 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
VB inb 0 pwl(0 0 20n 0 20.1n {vddd})
XBA a ina vddd 0 sg13g2_buf_1
XBB b inb vddd 0 sg13g2_buf_1
XLA a wa wab vddd vdda 0 lvlshift
XLB b wb wbb vddd vdda 0 lvlshift
XCWA wa 0 cparasitic c=0.3p
XCWAB wab 0 cparasitic c=0.3p
XCWB wb 0 cparasitic c=0.3p
XCWBB wbb 0 cparasitic c=0.3p

.control
set num_threads=1
save v(a) v(b) v(wa) v(wab) v(wb) v(wbb)
tran 10p 60n
meas tran a_fall when v(a)={mid} fall=1
meas tran b_rise when v(b)={mid} rise=1
meas tran wa_off when v(wa)={low} fall=1
meas tran wab_off when v(wab)={high} rise=1
meas tran wb_on when v(wb)={low} rise=1
meas tran wbb_on when v(wbb)={high} fall=1
meas tran rise trig v(wb) val={low} rise=1 targ v(wb) val={high} rise=1
meas tran fall trig v(wa) val={high} fall=1 targ v(wa) val={low} fall=1
let off = max(wa_off, wab_off)
let on = min(wb_on, wbb_on)
let on_delay_ns = 1e9*(on - b_rise)
let off_delay_ns = 1e9*(off - a_fall)
let overlap_ns = 1e9*(on - off)
let rise_ns = 1e9*rise
let fall_ns = 1e9*fall
echo "on_delay_ns = $&on_delay_ns"
echo "off_delay_ns = $&off_delay_ns"
echo "overlap_ns = $&overlap_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
"""


def deck(corner, shifter):
    name, process, vdda, temp, vddd, passive = corner
    return DECK.format(
        name=name, process=process, vdda=vdda, temp=temp, vddd=vddd, passive=passive,
        models=MODELS, stdcell=STDCELL, shifter=shifter,
        mid=0.5 * vddd, low=0.1 * vdda, high=0.9 * vdda,
    )


def parse(log):
    """Figures printed as 'name = number'; a missing or failed measure raises."""
    if re.search(r"^\s*(Error|.*failed!)", log, re.MULTILINE):
        raise ValueError("ngspice reported an error")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} not printed once")
        values[name] = float(found[0])
    return values


def simulate(corner, shifter):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\n"
            + "".join(f"osdi '{OSDI / model}'\n" for model in ("psp103.osdi", "r3_cmc.osdi"))
        )
        (folder / "delay.sp").write_text(deck(corner, shifter))
        result = subprocess.run(
            ["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True, timeout=600
        )
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed at {corner[0]}:\n{result.stderr[-2000:]}")
        return parse(result.stdout + result.stderr)


def table(rows):
    lines = ["| corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for name, values in rows:
        lines.append(f"| {name} | " + " | ".join(f"{values[f]:.2f}" for f in FIGURES) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shifter", default=str(ROOT / "spice/lvlshift.sp"))
    parser.add_argument("--out", help="write the table here as well")
    arguments = parser.parse_args()

    rows = [(corner[0], simulate(corner, arguments.shifter)) for corner in CORNERS]
    text = table(rows)
    print(text)
    if arguments.out:
        pathlib.Path(arguments.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
