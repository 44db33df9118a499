"""INL bench: one slice and the readout, trimmed by the production procedure.

Nine DC levels are written into the slice's four cells at 40 MS/s and read back at 2 MS/s. The
procedure picks the gain code from a readout at the middle code, the slice is read again at that
code, and each cell's offset and gain are fitted. At ss and fs the bottom and top codes are read
and fitted too (trim switches at the ends of their range). The figure is the worst INL.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import LEVELS, TrimError, fit_cells, inl_pct_fs, pick_code  # noqa: E402

MID_CODE = 8
CELLS = 4
START_S = 3e-6           # bias and readout settled after the supply ramp
LEVEL_S = 2.2e-6         # four writes, then four reads of 500 ns
WRITE_PERIOD_S = 25e-9
SLOT_S = 500e-9
SAMPLE_S = 400e-9
EDGE_S = 0.2e-9


class BenchError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def pulses(windows, high):
    """A logic PWL high during each (on, off) window, with kit-buffer-like edges."""
    points = [(0, 0)]
    for on, off in windows:
        points += [(on, 0), (on + EDGE_S, high), (off, high), (off + EDGE_S, 0)]
    return pwl(points)


def schedule():
    """Write and read windows of every cell at every level."""
    writes = {cell: [] for cell in range(CELLS)}
    reads = {cell: [] for cell in range(CELLS)}
    for index in range(len(LEVELS)):
        base = START_S + index * LEVEL_S
        for cell in range(CELLS):
            sampled = base + 100e-9 + cell * WRITE_PERIOD_S
            writes[cell].append((sampled - 2 * WRITE_PERIOD_S, sampled))
            on = base + 200e-9 + cell * SLOT_S
            reads[cell].append((on, on + SLOT_S - 10e-9))
    return writes, reads


def deck(code, vddd):
    writes, reads = schedule()
    levels = [(0, LEVELS[0])]
    for index, level in enumerate(LEVELS):
        base = START_S + index * LEVEL_S
        levels += [(base - 2e-9, LEVELS[index - 1] if index else LEVELS[0]), (base, level)]
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        f"inl at gain code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice".replace("$PDK_ROOT", os.environ["PDK_ROOT"]),
        f".include {ROOT}/benches/busload.sp",
        f".include {ROOT}/benches/readpath.sp",
        "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
        "VDDD vddd 0 pwl(0 0 0.5u {vddd})",
        "VREF vref 0 pwl(0 0 0.5u 2.1)",
        "IBIAS vdda ibias 10u",
        f"VSOURCE source 0 {pwl(levels)}",
        "RSOURCE source vin 200",
    ]
    for cell in range(CELLS):
        lines.append(f"VWE{cell} wel{cell} 0 {pulses(writes[cell], vddd)}")
        lines.append(f"VCSEL{cell} csell{cell} 0 {pulses(reads[cell], vddd)}")
    lines.append(f"VRSEL rsell 0 {pulses(sorted(window for cell in range(CELLS) for window in reads[cell]), vddd)}")
    for bit in range(4):
        lines.append(f"VGTRIM{bit} gtrim{bit} 0 {vddd * bits[bit]}")
    lines.append("XPATH vin vref ibias wel0 wel1 wel2 wel3 csell0 csell1 csell2 csell3 rsell gtrim0 gtrim1 gtrim2 gtrim3 voutp voutn vdda vddd 0 readpath")
    lines += [".option klu", ".control", "save v(voutp) v(voutn)",
              f"tran 1n {START_S + len(LEVELS) * LEVEL_S:.6g} 0 5n uic", "let vdiff = v(voutp) - v(voutn)"]
    for cell in range(CELLS):
        for index, (on, _) in enumerate(reads[cell]):
            lines.append(f"meas tran r{cell}_{index} find vdiff at={on + SAMPLE_S:.6g}")
            lines.append(f"echo reading {cell} {index} $&r{cell}_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """Readings by cell name from ngspice's output; every cell and level must be there."""
    found = {}
    for cell, index, value in re.findall(r"(?m)^reading (\d+) (\d+) (\S+)\s*$", text):
        try:
            found[int(cell), int(index)] = float(value)
        except ValueError:
            raise BenchError(f"cell {cell} level {index}: unreadable reading {value!r}") from None
    missing = [(cell, index) for cell in range(CELLS) for index in range(len(LEVELS)) if (cell, index) not in found]
    if missing:
        raise BenchError(f"{len(missing)} readings missing, the first cell {missing[0][0]} level {LEVELS[missing[0][1]]} V")
    return {f"c{cell}": [found[cell, index] for index in range(len(LEVELS))] for cell in range(CELLS)}


def simulate(code, folder, vddd):
    path = folder / f"inl_code{code}.sp"
    path.write_text(deck(code, vddd))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"inl_code{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^Error|failed!$|aborted", run.stdout + run.stderr):
        raise BenchError(f"ngspice failed at code {code}; see inl_code{code}.log")
    return {name: np.array(values) for name, values in parse(run.stdout).items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    ends = [0, 15] if corner in ("ss", "fs") else []
    try:
        # the top code is run beside the middle one, because the procedure picks it at most corners
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            jobs = {code: pool.submit(simulate, code, folder, vddd) for code in dict.fromkeys([MID_CODE, 15, *ends])}
            readings = {code: job.result() for code, job in jobs.items()}
        picked = pick_code(readings[MID_CODE], MID_CODE)
        if picked not in readings:
            readings[picked] = simulate(picked, folder, vddd)
        results = {code: inl_pct_fs(fit_cells(readings[code])) for code in sorted({picked, *ends})}
    except (BenchError, TrimError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for code, (inl, cell) in results.items():
        print(f"code {code}: INL {inl:.4f} % of full scale, worst cell {cell}")
    print(f"gain_code = {picked}")
    print(f"inl_picked_pct_fs = {results[picked][0]:.4f}")
    print(f"inl_pct_fs = {max(inl for inl, _ in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
