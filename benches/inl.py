"""INL bench: one slice and the readout, trimmed by the production procedure.

Nine DC levels are written into the slice's four cells at 40 MS/s and read back at 2 MS/s. The
procedure picks the gain code from a readout at the middle code, the slice is read again at that
code, and each cell's offset and gain are fitted. At ss and fs the bottom and top codes are read
and fitted too (trim switches at the ends of their range). The figure is the worst INL.

One ngspice process runs every code in turn: the deck is loaded once in ngspice's pipe mode, and
each code is a transient run from power-up after the gain code's sources are altered, so the code
that the procedure picks from the middle code's readings is run in the same process; a picked code
equal to the middle code takes the middle code's readings, as the tester would.

A run holds its gain code, so the four gain-code shifters never switch: their outputs sit at the
rails, and sources that follow VDDA stand in for them (G at VDDA for a 1, GB at VDDA for a 0). The
write-enable and select lines, which switch, keep their kit buffers and shifters.
"""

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
START_S = 3e-6           # bias and readout settled after the supply ramp (at 2 us, level 1 still read 85 uV apart)
LEVEL_S = 2.2e-6         # four writes, then four reads of 500 ns
WRITE_PERIOD_S = 25e-9
SLOT_S = 500e-9
SAMPLE_S = 400e-9
EDGE_S = 0.2e-9
MAX_STEP_S = 5e-9
# The truncation-error tolerance, not the maximum step, sets the timepoints (about 1,600 a us at
# reltol 1e-4 and ngspice's trtol 7). trtol stays at 7: at 50 and at 70 a run stops with the timestep
# too small at node ibias, 8 ns after a select line turns a cell onto the buses (tt code 8 and 15, ss
# code 8), although at 70 the middle code's readings at tt were within 53 uV of trtol 7's.


class BenchError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def pulses(windows, high, low=0, edge=EDGE_S):
    """A PWL at high during each (on, off) window and at low outside, kit-buffer-like edges by default."""
    points = [(0, low)]
    for on, off in windows:
        points += [(on, low), (on + edge, high), (off, high), (off + edge, low)]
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


def level_points():
    """The input's PWL points: each trim level from its level's start, 2 ns steps."""
    points = [(0, LEVELS[0])]
    for index, level in enumerate(LEVELS):
        base = START_S + index * LEVEL_S
        points += [(base - 2e-9, LEVELS[index - 1] if index else LEVELS[0]), (base, level)]
    return points


def reading_commands():
    """One measure and one echoed reading a cell and level, 400 ns into its slot."""
    _, reads = schedule()
    lines = []
    for cell in range(CELLS):
        for index, (on, _) in enumerate(reads[cell]):
            lines.append(f"meas tran r{cell}_{index} find vdiff at={on + SAMPLE_S:.6g}")
            lines.append(f"echo reading {cell} {index} $&r{cell}_{index}")
    return lines


def stop_s():
    """The end of a run: just past the last reading."""
    _, reads = schedule()
    return max(on for windows in reads.values() for on, _ in windows) + SAMPLE_S + 20e-9


def deck(vddd):
    """The circuit, with the gain code's lines at the middle code; each run sets them anew."""
    writes, reads = schedule()
    lines = [
        "inl of one slice through the readout",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice".replace("$PDK_ROOT", os.environ["PDK_ROOT"]),
        f".include {ROOT}/benches/busload.sp",
        f".include {ROOT}/benches/readpath.sp",
        "VDDA vdda 0 pwl(0 0 0.5u {vdd})",
        "VDDD vddd 0 pwl(0 0 0.5u {vddd})",
        "VREF vref 0 pwl(0 0 0.5u 2.1)",
        "IBIAS vdda ibias 10u",
        f"VSOURCE source 0 {pwl(level_points())}",
        "RSOURCE source vin 200",
    ]
    for cell in range(CELLS):
        lines.append(f"VWE{cell} wel{cell} 0 {pulses(writes[cell], vddd)}")
        lines.append(f"VCSEL{cell} csell{cell} 0 {pulses(reads[cell], vddd)}")
    lines.append(f"VRSEL rsell 0 {pulses(sorted(window for cell in range(CELLS) for window in reads[cell]), vddd)}")
    for bit in range(4):
        lines.append(f"EG{bit} g{bit} 0 vdda 0 {(MID_CODE >> bit) & 1}")
        lines.append(f"EGB{bit} gb{bit} 0 vdda 0 {1 - ((MID_CODE >> bit) & 1)}")
    lines.append("XPATH vin vref ibias wel0 wel1 wel2 wel3 csell0 csell1 csell2 csell3 rsell g0 g1 g2 g3 gb0 gb1 gb2 gb3 voutp voutn vdda vddd 0 readpath")
    lines += [".option klu", ".end"]
    return "\n".join(lines) + "\n"


def run_commands(code):
    """The pipe-mode commands of one code's run: gain-code sources, transient and one reading a cell and level."""
    lines = []
    for bit in range(4):
        lines += [f"alter eg{bit} gain={(code >> bit) & 1}", f"alter egb{bit} gain={1 - ((code >> bit) & 1)}"]
    lines += ["destroy all", f"tran 1n {stop_s():.6g} 0 {MAX_STEP_S:.6g} uic", "rusage time tranpoints",
              "let vdiff = v(voutp) - v(voutn)"]
    return lines + reading_commands()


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


class Ngspice:
    """One ngspice process in pipe mode, fed commands and read up to a marker echoed after them."""

    MARK = "@@inl-done"
    FAILED = re.compile(r"(?m)^Error|failed!$|aborted|[Tt]imestep too small")

    def __init__(self, folder, deck_name, log):
        self.log = log
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, lines, what):
        self.process.stdin.write("\n".join([*lines, f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(out))
                raise BenchError(f"ngspice ended during {what}; see inl.log")
            if line.strip() == self.MARK:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        if self.FAILED.search(text):
            raise BenchError(f"ngspice failed during {what}; see inl.log")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write(self.process.stdout.read() if self.process.stdout else "")


def simulate(spice, code):
    text = spice.send(run_commands(code), f"the run at code {code}")
    return {name: np.array(values) for name, values in parse(text).items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    ends = [0, 15] if corner in ("ss", "fs") else []
    (folder / "inl.sp").write_text(deck(vddd))
    with open(folder / "inl.log", "w") as log:
        spice = Ngspice(folder, "inl.sp", log)
        try:
            spice.send(["save v(voutp) v(voutn)"], "loading the deck")
            readings = {MID_CODE: simulate(spice, MID_CODE)}
            picked = pick_code(readings[MID_CODE], MID_CODE)
            for code in dict.fromkeys([picked, *ends]):
                if code not in readings:
                    readings[code] = simulate(spice, code)
            results = {code: inl_pct_fs(fit_cells(readings[code])) for code in sorted({picked, *ends})}
        except (BenchError, TrimError) as error:
            print(f"inl: {error}", file=sys.stderr)
            return 1
        finally:
            spice.close()
    for code, (inl, cell) in results.items():
        print(f"code {code}: INL {inl:.4f} % of full scale, worst cell {cell}")
    print(f"gain_code = {picked}")
    print(f"inl_picked_pct_fs = {results[picked][0]:.4f}")
    print(f"inl_pct_fs = {max(inl for inl, _ in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
