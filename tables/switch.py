#!/usr/bin/env python3
"""Tables of the track switch at the five corners, simulated in ngspice.

Conductance: the switch tracks after a hold that charges its boot capacitor; the input steps through
the levels and each level's resistance is read from a 1 mV drop held across the switch.

Held-sine error of one half: the switch, its 1 pF hold capacitor and follower (biased from the bias
block through a replica), written through the write-enable shifter from a kit buffer every 75 ns, so
the samples fall on the rising and the falling zero crossings of a 20 MHz full-scale sine in turn.
Each held value is read back through slow captures at the two held levels, one aperture delay is
fitted over all samples, and the mean of what is left is the even error, which no delay absorbs.
The pmos width is swept about the drawn one. The same deck gives the charge that the switches draw
from VDDA a write, and from it the boot circuits' write power."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))
# name, process, VDDA, temperature, VDDD, resistor and capacitor corner, as the delay table has them
from delay import CORNERS, MODELS, STDCELL  # noqa: E402
from mos import spiceinit  # noqa: E402

SWITCH = ROOT / "spice/trackswitch.sp"
OUT = pathlib.Path(__file__).resolve().parent / "out"
LEVELS = [1.6, 1.85, 2.1, 2.35, 2.6]
HOLD_NS, STEP_NS = 100, 200
# Above the drawn 2.6 um (2.9, 3.0 and 3.2 um tried) the held-sine deck's operating point failed at
# tt for some capture levels, seeded or not, with ngspice's solver or KLU; the cause is not found.
PMOS_WIDTHS = [1.6, 2.2, 2.6]
SAMPLES, PERIOD_NS, FIRST_NS = 8, 75, 100
# each write clock writes one cell in each of the four channels, a signal and a reference switch each
WRITE_HZ, SWITCHES_A_WRITE = 40e6, 8
# the shifter turns WE off about 1.7 ns after the host's edge: the sine crosses zero there
PHASE_DEG = -12.24
SINE_HZ, AMPLITUDE = 20e6, 0.5

HEADER = """{title}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.option reltol=1e-4 method=gear
.temp {temp}
"""

CONDUCTANCE = """.include {switch}
VDDA vdda 0 {vdda}
VIN in 0 pwl({steps})
VWE we 0 pwl(0 0 {hold}n 0 {edge}n {vdda})
VWEB web 0 pwl(0 {vdda} {hold}n {vdda} {edge}n 0)
* the output held 1 mV below the input
EOUT out 0 in 0 1
VDROP out drop 1m
XSWITCH in drop we web vdda 0 trackswitch
.control
set num_threads=1
tran 0.5n {stop}n
{measures}
.endc
.end
"""

HALF = """.include {stdcell}
.include {root}/spice/lvlshift.sp
.include {root}/spice/follower.sp
.include {root}/spice/replica.sp
.include {root}/spice/bias.sp
.include {switch}
* the hold nodes float at the operating point
.option rshunt=1e13
* Newton starts near the solved point, VDDA-relative where a node hangs from VDDA, as the noise
* bench's does: from zero the operating point failed at tt (every node NaN, trouble at ibias) with
* a 3.0 um pmos at one capture level. 100 Gohm in place of 10 Tohm solved more widths but moved the
* sf figure by 0.05 mV.
.nodeset v(ibias)=0.8 v(vbp)={vbp} v(vbpr)={vbpr} v(vbnr)=0.8 v(vbn)=0.9
.nodeset v(xreplica.control)=2.0 v(xreplica.source)=1.2
.nodeset v(xsignal.w)={vdda} v(xreference.w)={vdda} v(xsignal.tn)={vdda} v(xreference.tn)={vdda}
VDDA vdda 0 {vdda}
VDDD vddd 0 {vddd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
XBIAS ibias vbp vbpr vbnr vdda 0 bias
XREPLICA vref vbp vbn vdda 0 replica
VSOURCE source 0 {source}
RSOURCE source vin 200
VWEL wel 0 pwl({host})
XBUFFER bwe wel vddd 0 sg13g2_buf_1
XSHIFTER bwe we web vddd vdda 0 lvlshift delay=28u
XLINEWE we 0 cparasitic c=0.2p
XLINEWEB web 0 cparasitic c=0.15p
* both switches on their own copy of VDDA, so their charge a write is read apart from the rest
VSWITCH vddasw 0 {vdda}
XSIGNAL vin hs we web vddasw 0 trackswitch
XHOLD hs 0 cap_cmim w=25.77u l=25.77u
* unselected follower: its bus only sets SF2's drain, which no current reaches
XFOLLOWER hs vbn we 0 0 bus vdda 0 follower
VBUS bus 0 2.5
XREFERENCE vref hr we web vddasw 0 trackswitch
XHOLDR hr 0 cap_cmim w=25.77u l=25.77u
.control
set num_threads=1
save v(hs) i(vswitch)
tran 0.1n {stop}n
{measures}
.endc
.end
"""


def ngspice(text):
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        pathlib.Path(folder, "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def header(corner, title):
    name, process, vdda, temp, vddd, passive = corner
    return HEADER.format(title=f"{title} at {name}", models=MODELS, process=process, passive=passive, temp=temp)


def conductance(corner, switch=SWITCH):
    vdda = corner[2]
    steps, measures = ["0", str(LEVELS[0])], []
    for index, level in enumerate(LEVELS):
        start = HOLD_NS + index * STEP_NS
        if index:
            steps += [f"{start}n", str(LEVELS[index - 1]), f"{start + 1}n", str(level)]
        measures += [f"meas tran current{index} find i(vdrop) at={start + STEP_NS - 20}n",
                     f"let resistance{index} = abs(1m / current{index})",
                     f"echo level {level} resistance $&resistance{index}"]
    text = header(corner, "track switch conductance") + CONDUCTANCE.format(
        switch=switch, vdda=vdda, steps=" ".join(steps), hold=HOLD_NS, edge=HOLD_NS + 0.5,
        stop=HOLD_NS + len(LEVELS) * STEP_NS, measures="\n".join(measures))
    code, output = ngspice(text)
    found = {float(level): float(value) for level, value in re.findall(r"^level (\S+) resistance (\S+)", output, re.M)}
    if code or len(found) != len(LEVELS):
        sys.exit(f"ngspice failed for the conductance at {corner[0]}:\n{output[-2000:]}")
    return [found[level] for level in LEVELS]


def held(corner, switch, level=None):
    """Held values of the eight samples, with the sine or with the input at rest at a level, and the
    charge that one switch draws from VDDA a write, over writes 3 to 6."""
    vddd = corner[4]
    host = ["0 0"]
    for sample in range(SAMPLES):
        close = FIRST_NS + sample * PERIOD_NS
        host += [f"{close - 50}n 0", f"{close - 49.9}n {vddd}", f"{close}n {vddd}", f"{close + 0.1}n 0"]
    source = f"dc {level}" if level is not None else f"dc 2.1 sin(2.1 {AMPLITUDE} {SINE_HZ:.6g} 0 0 {PHASE_DEG})"
    measures = [f"meas tran held{sample} find v(hs) at={FIRST_NS + sample * PERIOD_NS + 20}n" for sample in range(SAMPLES)]
    start = FIRST_NS + 2 * PERIOD_NS
    measures.append(f"meas tran drawn integ i(vswitch) from={start}n to={start + 4 * PERIOD_NS}n")
    text = header(corner, "held sine of one half") + HALF.format(
        stdcell=STDCELL, root=ROOT, switch=switch, vdda=corner[2], vbp=corner[2] - 1.2, vbpr=corner[2] - 0.85, vddd=vddd, source=source, host=" ".join(host),
        stop=FIRST_NS + SAMPLES * PERIOD_NS, measures="\n".join(measures))
    code, output = ngspice(text)
    values = re.findall(r"^held(\d+)\s*=\s*(\S+)", output, re.M)
    if code or len(values) != SAMPLES:
        sys.exit(f"ngspice failed for the held sine at {corner[0]} ({pathlib.Path(switch).name}, level {level}):\n{output[-2000:]}")
    found = np.array([float(value) for _, value in sorted(values, key=lambda item: int(item[0]))])
    drawn = re.search(r"^drawn\s*=\s*(\S+)", output, re.M)
    if drawn is None:
        sys.exit(f"ngspice gave no charge at {corner[0]}:\n{output[-2000:]}")
    # the source delivers negative current; four writes of two switches
    return found, -float(drawn.group(1)) / 8


def even_error(fast, slow_rising, slow_falling, rising, falling):
    """The error that one aperture delay leaves, each sample read back through the slow captures' line.

    Samples alternate rising (even index) and falling. Returns the mean residual (the even error) and
    the largest one, in volts."""
    equivalent = rising + (falling - rising) * (fast - slow_rising) / (slow_falling - slow_rising)
    deviation = equivalent - 2.1
    sign = np.where(np.arange(len(fast)) % 2 == 0, 1.0, -1.0)
    slope = AMPLITUDE * 2 * np.pi * SINE_HZ
    aperture = np.mean(sign * deviation) / slope
    residual = deviation - sign * slope * aperture
    return float(np.mean(residual)), float(np.max(np.abs(residual)))


def sine_error(corner, switch):
    """Even error and largest residual (V), and the charge a switch draws a write with the sine (C)."""
    fast, charge = held(corner, switch)
    rising, falling = round(fast[0::2].mean(), 5), round(fast[1::2].mean(), 5)
    slow_rising, slow_falling = held(corner, switch, rising)[0], held(corner, switch, falling)[0]
    return (*even_error(fast, slow_rising, slow_falling, rising, falling), charge)


def drawn_pmos_width():
    """The pair's pmos width in the switch as drawn (um); the sweep must hold it."""
    found = re.search(r"^XP OUT WEB IN VDDA sg13_hv_pmos w=([\d.]+)u", SWITCH.read_text(), flags=re.M)
    if found is None or float(found.group(1)) not in PMOS_WIDTHS:
        sys.exit("the switch's pmos width was not found, or the sweep does not hold it")
    return float(found.group(1))


def with_pmos_width(folder, width):
    """A copy of the switch with the pair's pmos at another width."""
    text, count = re.subn(r"^(XP OUT WEB IN VDDA sg13_hv_pmos w=)\S+", rf"\g<1>{width}u", SWITCH.read_text(), flags=re.M)
    if count != 1:
        sys.exit("the switch's pmos line was not found")
    path = pathlib.Path(folder) / f"trackswitch_{width}.sp"
    path.write_text(text)
    return path


def main():
    OUT.mkdir(exist_ok=True)
    workers = min(5, os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        table = list(pool.map(conductance, CORNERS))
    rows = []
    print("conductance of the track switch (ohm)")
    print(f"{'corner':6}" + "".join(f"{level:>8.2f} V" for level in LEVELS) + "  spread")
    for (name, *_), values in zip(CORNERS, table):
        values = np.array(values)
        spread = (values.max() - values.min()) / values.mean() * 100
        rows.append(f"{name}," + ",".join(f"{value:.1f}" for value in values) + f",{spread:.2f}")
        print(f"{name:6}" + "".join(f"{value:>10.0f}" for value in values) + f"  {spread:5.2f} %")
    (OUT / "switch_conductance.csv").write_text(
        "corner," + ",".join(f"r_{level}v_ohm" for level in LEVELS) + ",spread_pct\n" + "\n".join(rows) + "\n")

    with tempfile.TemporaryDirectory() as folder:
        jobs = [(corner, width) for width in PMOS_WIDTHS for corner in CORNERS]
        paths = {width: with_pmos_width(folder, width) for width in PMOS_WIDTHS}
        with ThreadPoolExecutor(max_workers=workers) as pool:
            errors = list(pool.map(lambda job: sine_error(job[0], paths[job[1]]), jobs))
    rows = []
    print("held 20 MHz sine, one half: even error / largest residual (mV) by pmos width")
    print(f"{'pmos':6}" + "".join(f"{name:>14}" for name, *_ in CORNERS))
    for index, width in enumerate(PMOS_WIDTHS):
        cells = errors[index * len(CORNERS):(index + 1) * len(CORNERS)]
        rows += [f"{width},{corner[0]},{even * 1e3:.4f},{largest * 1e3:.4f}" for corner, (even, largest, _) in zip(CORNERS, cells)]
        print(f"{width:<6}" + "".join(f"{even * 1e3:>+7.2f} /{largest * 1e3:5.2f}" for even, largest, _ in cells))
    (OUT / "switch_sine.csv").write_text("pmos_um,corner,even_mv,largest_mv\n" + "\n".join(rows) + "\n")

    # the boot circuits' write power, from the drawn width's sine runs
    drawn = PMOS_WIDTHS.index(drawn_pmos_width())
    cells = errors[drawn * len(CORNERS):(drawn + 1) * len(CORNERS)]
    rows = []
    print(f"charge that one switch draws from VDDA a write, and the write power of {SWITCHES_A_WRITE} switches a write at 40 MS/s")
    for (name, _, vdda, *_), (_, _, charge) in zip(CORNERS, cells):
        power = charge * vdda * WRITE_HZ * SWITCHES_A_WRITE
        rows.append(f"{name},{vdda},{charge * 1e15:.1f},{power * 1e6:.1f}")
        print(f"{name:6}{charge * 1e15:8.1f} fC{power * 1e6:8.1f} uW at {vdda} V")
    (OUT / "switch_charge.csv").write_text("corner,vdda_v,charge_fc,write_power_uw\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
