"""Model bench: the cell model's parameters from short block simulations at the corner, and the
model's INL after trim against the transistors'.

Block simulations, in one ngspice process on a static deck of one slice and the readout:
- DC transfer of each of the four cells through the readout, read as while reading (WE and WEB low,
  so the nmos and the boost leg are off and the pmos alone holds the hold node on the source), at the
  middle gain code. The model's readings at the nine trim levels pick the gain code as the tester
  would, and the transfers are taken again at that code; a cubic fit in x = v - VREF gives each cell's
  offset, gain, square and cube.
- .noise: the sampled kT/C of both halves with the track phase's gain, plus the read path referred to
  the input by the low-frequency gain (the noise bench's estimate, at the picked code only).
- .ac at 1 MHz from VDDA: the output's difference over the gain while reading, plus the hold nodes'
  difference while tracking (sampled, so at the input already); their magnitudes are added, the
  worst phase of the two.
A second deck holds cell 0 for 10 us at the corner's temperature and reads the output's drift (droop).

The transistors' INL comes from a transient on the inl bench's schedule (nine levels written at
40 MS/s, read at 2 MS/s) at the picked code; the model's from its own readings at the same nine
levels, at the times of that schedule, trimmed by the same fit. The figure is the largest difference
of a cell's INL.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import inl  # noqa: E402
from trim import LEVELS, TrimError, fit_cells, inl_pct_fs, pick_code  # noqa: E402

VREF_V = 2.1
CELLS = 4
SWEEP = (1.6, 2.6, 0.025)
HOLD_START_S = 1e-6
DROOP_FROM_S = 2e-6      # the readout has settled from the hold step by then
DROOP_TO_S = 12e-6
EDGE_S = 0.3e-9


class BenchError(RuntimeError):
    pass


def hold_nodes(netlist_text):
    """The hold nodes of cell 0 under the extracted names when the slice is drawn, else the schematic's."""
    if "xc0_hs" in netlist_text.lower():
        return "extracted", "xpath.xslice.xc0_hs", "xpath.xslice.xc0_hr"
    return "schematic", "xpath.xslice.xc0.hs", "xpath.xslice.xc0.hr"


def includes():
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/benches/busload.sp",
        f".include {ROOT}/benches/readpath.sp",
    ]


def gain_lines(code, vdd):
    lines = []
    for bit in range(4):
        high = (code >> bit) & 1
        lines.append(f"VG{bit} g{bit} 0 {vdd if high else 0}")
        lines.append(f"VGB{bit} gb{bit} 0 {0 if high else vdd}")
    return lines


def path_line():
    return ("XPATH vin vref ibias we0 we1 we2 we3 web0 web1 web2 web3 rsel csel0 csel1 csel2 csel3 "
            "g0 g1 g2 g3 gb0 gb1 gb2 gb3 voutp voutn vdda 0 slicepath")


def static_deck(vdd):
    """Slice and readout on DC sources; cell 0 read, cells 1 to 3 tracking (so they have an operating point)."""
    lines = ["model block simulations: one slice through the readout", *includes(),
             f"VDDA vdda 0 dc {vdd} ac 0",
             "VREF vref 0 2.1",
             "IBIAS vdda ibias 10u",
             "VSOURCE source 0 dc 2.1 ac 1",
             "RSOURCE source vin 200",
             f"VRSEL rsel 0 {vdd}"]
    for cell in range(CELLS):
        lines.append(f"VWE{cell} we{cell} 0 {0 if cell == 0 else vdd}")
        lines.append(f"VWEB{cell} web{cell} 0 0")
        lines.append(f"VCSEL{cell} csel{cell} 0 {vdd if cell == 0 else 0}")
    lines += gain_lines(inl.MID_CODE, vdd)
    # no klu: ngspice's .noise does not run with it
    lines += [path_line(), ".end"]
    return "\n".join(lines) + "\n"


def droop_deck(vdd):
    """Cell 0 tracks mid-scale, holds from 1 us and is read throughout; cells 1 to 3 track."""
    edge = f"{HOLD_START_S:.6g} {{}} {HOLD_START_S + 1e-9:.6g} {{}}"
    lines = ["model droop: one cell held at the corner's temperature", *includes(),
             f"VDDA vdda 0 {vdd}",
             "VREF vref 0 2.1",
             "IBIAS vdda ibias 10u",
             "VSOURCE source 0 2.1",
             "RSOURCE source vin 200",
             f"VRSEL rsel 0 {vdd}",
             f"VWE0 we0 0 pwl(0 {vdd} {edge.format(vdd, 0)})",
             f"VWEB0 web0 0 pwl(0 0 {edge.format(0, vdd)})",
             f"VCSEL0 csel0 0 {vdd}"]
    for cell in range(1, CELLS):
        lines += [f"VWE{cell} we{cell} 0 {vdd}", f"VWEB{cell} web{cell} 0 0", f"VCSEL{cell} csel{cell} 0 0"]
    lines += gain_lines(inl.MID_CODE, vdd)
    lines += [path_line(), ".option klu", ".control", "set num_threads=1",
              f"tran 2n {DROOP_TO_S + 0.1e-6:.6g} 0 50n",
              "let vdiff = v(voutp) - v(voutn)",
              f"meas tran early find vdiff at={DROOP_FROM_S:.6g}",
              f"meas tran late find vdiff at={DROOP_TO_S:.6g}",
              "echo drift $&early $&late",
              "rusage time tranpoints",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(code, vdd):
    """The inl bench's schedule on the slice at one gain code, its write and select lines at VDDA.

    Sources with 0.3 ns edges drive the lines in place of the kit buffers and shifters, as the gain
    bench does: their edges move the pedestal, which is common mode and an offset, not INL. With the
    inl bench's own deck the whole bench took 7.7 CPU-minutes at tt and 2.2 without (dev runs); the
    transistors' INL moved from 0.164 to 0.171 % FS.
    """
    writes, reads = inl.schedule()
    lines = ["model transient: one slice through the readout", *includes(),
             f"VDDA vdda 0 pwl(0 0 0.5u {vdd})",
             "VREF vref 0 pwl(0 0 0.5u 2.1)",
             "IBIAS vdda ibias 10u",
             f"VSOURCE source 0 {inl.pwl(inl.level_points())}",
             "RSOURCE source vin 200"]
    for cell in range(CELLS):
        lines.append(f"VWE{cell} we{cell} 0 {inl.pulses(writes[cell], vdd, edge=EDGE_S)}")
        lines.append(f"VWEB{cell} web{cell} 0 {inl.pulses(writes[cell], 0, low=vdd, edge=EDGE_S)}")
        lines.append(f"VCSEL{cell} csel{cell} 0 {inl.pulses(reads[cell], vdd, edge=EDGE_S)}")
    every_read = sorted(window for cell in range(CELLS) for window in reads[cell])
    lines.append(f"VRSEL rsel 0 {inl.pulses(every_read, vdd, edge=EDGE_S)}")
    lines += gain_lines(code, vdd)
    lines += [path_line(), ".option klu", ".control", "set num_threads=1", "save v(voutp) v(voutn)",
              f"tran 1n {inl.stop_s():.6g} 0 {inl.MAX_STEP_S:.6g} uic", "rusage time tranpoints",
              "let vdiff = v(voutp) - v(voutn)", *inl.reading_commands(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_commands(code, vdd):
    lines = []
    for bit in range(4):
        high = (code >> bit) & 1
        lines += [f"alter vg{bit} dc = {vdd if high else 0}", f"alter vgb{bit} dc = {0 if high else vdd}"]
    return lines


def select_commands(cell, vdd):
    """Cell read as while reading; the others tracking and deselected."""
    lines = []
    for other in range(CELLS):
        lines += [f"alter vwe{other} dc = {0 if other == cell else vdd}",
                  f"alter vcsel{other} dc = {vdd if other == cell else 0}"]
    return lines


def read_table(path, columns=2):
    """A wrdata file of real vectors: the scale and one value a line."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array([[float(value) for value in row[:columns]] for row in rows])
    except (OSError, ValueError) as error:
        raise BenchError(f"{Path(path).name}: unreadable ({error})") from None
    if table.ndim != 2 or len(table) < 2:
        raise BenchError(f"{Path(path).name}: no sweep")
    return table


def transfers(spice, folder, code, vdd):
    """Each cell's DC transfer at one code: input level against the output's difference."""
    found = {}
    for cell in range(CELLS):
        name = f"dc_c{cell}_code{code}.txt"
        spice.send([*code_commands(code, vdd), *select_commands(cell, vdd),
                    f"dc vsource {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                    f"wrdata {name} v(voutp)-v(voutn)", "destroy all"], f"the DC transfer of cell {cell} at code {code}")
        table = read_table(folder / name)
        expected = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
        if len(table) != expected:
            raise BenchError(f"{name}: {len(table)} points where the sweep has {expected}")
        found[f"c{cell}"] = table
    return found


def cubic(table):
    """Offset, gain, square and cube of a transfer in x = v - VREF."""
    x = table[:, 0] - VREF_V
    cube, square, gain, offset = np.polyfit(x, table[:, 1], 3)
    return {"offset_v": float(offset), "gain": float(gain), "square_per_v": float(square), "cube_per_v2": float(cube)}


def model_readings(cells, hold_s, droop):
    """The model's output at the nine trim levels, each cell read after its hold time."""
    x = np.array(LEVELS) - VREF_V
    return {name: p["offset_v"] + p["gain"] * x + p["square_per_v"] * x**2 + p["cube_per_v2"] * x**3 - droop * hold_s[name]
            for name, p in cells.items()}


def schedule_hold_s():
    """Each cell's hold time in the inl transient, from its sampling edge to its reading."""
    writes, reads = inl.schedule()
    return {f"c{cell}": reads[cell][0][0] + inl.SAMPLE_S - writes[cell][0][1] for cell in range(CELLS)}


def echoed(text, key, count):
    """Numbers echoed after a key word; every one must be there and finite."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            try:
                values = [float(word) for word in words[1:1 + count]]
            except ValueError:
                break
            if len(values) == count and all(math.isfinite(value) for value in values):
                return values
            break
    raise BenchError(f"no finite '{key}' figures in the output")


def noise_commands(cell_nodes, vdd):
    """Track phase into the hold nodes, then the read path; as the noise bench estimates them."""
    signal, reference = cell_nodes
    return [
        *select_commands(0, vdd),
        f"alter vwe0 dc = {vdd}",
        f"noise v({signal}, {reference}) vsource dec 10 1k 100g",
        "setplot noise1", "let trackgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)",
        "setplot noise2", "let hold_in = onoise_total / noise1.trackgain",
        "echo holdnoise $&hold_in $&noise1.trackgain",
        "alter vwe0 dc = 0",
        "noise v(voutp,voutn) vsource dec 10 1k 1g",
        "setplot noise3", "let lowgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)",
        "setplot noise4", "let read_in = onoise_total / noise3.lowgain",
        "echo readnoise $&read_in $&noise3.lowgain",
        "destroy all",
    ]


def supply_commands(cell_nodes, vdd):
    signal, reference = cell_nodes
    return [
        "alter vsource acmag = 0", "alter vdda acmag = 1",
        *select_commands(0, vdd),
        "ac lin 1 1meg 1meg",
        "let readout = mag(v(voutp) - v(voutn))",
        f"alter vwe0 dc = {vdd}",
        "ac lin 1 1meg 1meg",
        f"let track = mag(v({signal}) - v({reference}))",
        "echo supply $&ac1.readout $&track",
        "destroy all",
        "alter vdda acmag = 0", "alter vsource acmag = 1",
    ]


def run_static(folder, vdd, nodes, log):
    (folder / "model_static.sp").write_text(static_deck(vdd))
    spice = inl.Ngspice(folder, "model_static.sp", log)
    try:
        spice.send(["set num_threads=1"], "loading the static deck")
        middle = {name: cubic(table) for name, table in transfers(spice, folder, inl.MID_CODE, vdd).items()}
        code = pick_code(model_readings(middle, {name: 0.0 for name in middle}, 0.0), inl.MID_CODE)
        cells = middle if code == inl.MID_CODE else {name: cubic(table) for name, table in transfers(spice, folder, code, vdd).items()}
        spice.send(code_commands(code, vdd), "setting the picked code")
        noise_text = spice.send(noise_commands(nodes, vdd), "the noise estimate")
        supply_text = spice.send(supply_commands(nodes, vdd), "the supply coupling")
    finally:
        spice.close()
    hold_in, _ = echoed(noise_text, "holdnoise", 2)
    read_in, _ = echoed(noise_text, "readnoise", 2)
    readout, track = echoed(supply_text, "supply", 2)
    gain = cells["c0"]["gain"]
    return code, cells, math.hypot(hold_in, read_in), readout / gain + track


def batch(folder, name, text, log):
    """One deck in ngspice's batch mode; its output, which must hold no error."""
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log.write(result.stdout + result.stderr)
    log.flush()
    if result.returncode or inl.Ngspice.FAILED.search(result.stdout):
        raise BenchError(f"{name} failed; see model.log")
    return result.stdout


def run_droop(folder, vdd, log):
    early, late = echoed(batch(folder, "model_droop.sp", droop_deck(vdd), log), "drift", 2)
    return (early - late) / (DROOP_TO_S - DROOP_FROM_S)


def per_cell_inl(readings):
    """Each cell's INL after its own offset and gain fit, in % of full scale."""
    return {name: inl_pct_fs({name: cell})[0] for name, cell in fit_cells(readings).items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist, *nodes = hold_nodes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    with open(folder / "model.log", "w") as log:
        try:
            code, cells, noise_in, coupling = run_static(folder, vdd, nodes, log)
            droop = run_droop(folder, vdd, log)
            transistors = {name: np.array(values) for name, values in
                           inl.parse(batch(folder, "model_transient.sp", transient_deck(code, vdd), log)).items()}
            model = model_readings(cells, schedule_hold_s(), droop)
            inl_model, inl_transistors = per_cell_inl(model), per_cell_inl(transistors)
        except (BenchError, inl.BenchError, TrimError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    params = {"corner": os.environ["SIGNOFF_CORNER"], "netlist": netlist, "gain_code": code, "vref_v": VREF_V,
              "cells": cells, "droop_v_per_s": droop, "noise_in_v_rms": noise_in, "supply_coupling": coupling}
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name in sorted(cells):
        p = cells[name]
        print(f"{name}: gain {p['gain']:.5f}, square {p['square_per_v']:.3e}/V, cube {p['cube_per_v2']:.3e}/V^2, "
              f"INL model {inl_model[name]:.4f} % FS, transistors {inl_transistors[name]:.4f} % FS")
    print(f"model against the {netlist} slice at gain code {code}")
    print(f"gain_code = {code}")
    print(f"droop_mv_per_100us = {droop * 100e-6 * 1e3:.4f}")
    print(f"noise_in_uv = {noise_in * 1e6:.1f}")
    print(f"supply_coupling = {coupling:.5f}")
    print(f"inl_model_pct_fs = {max(inl_model.values()):.4f}")
    print(f"inl_transistors_pct_fs = {max(inl_transistors.values()):.4f}")
    print(f"inl_delta_pct_fs = {max(abs(inl_model[name] - inl_transistors[name]) for name in cells):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
