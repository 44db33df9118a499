"""The readout's error after a select edge, from the settle bench's copy with its waveform written.

Writes doc/plots/settle_tt.png (make datasheet-plots). The error is the SAR capacitors' difference
against its value at the end of the case, in % of the step, as the settle bench measures it.
"""

import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

LIMIT_PCT = 0.05
SAMPLE_S = 400e-9
SELECT_S = {1: 0.505e-6, 2: 0.505e-6, 3: 0.505e-6, 4: 5.505e-6}    # the deck's tsel per case
CASE = re.compile(r"^case (\d): code \(?\s*([\d ]+?)\s*\)?,? hold \(?\s*([\d. ]+?)\s*\)?,? idle (\d): from (\S+) V to (\S+) V,? (\S+) %", re.M)


def cases(log):
    """Each case's words, start and final levels and the bench's own figure."""
    found = {int(case): (code.split(), hold.split(), idle == "1", float(before), float(final), float(error))
             for case, code, hold, idle, before, final, error in CASE.findall(runs.text(log))}
    if sorted(found) != sorted(SELECT_S):
        raise runs.RunError(f"{log}: cases {sorted(found)} printed of {sorted(SELECT_S)}")
    return found


def waveform(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise runs.RunError(f"{path}: unreadable ({error})") from None
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise runs.RunError(f"{path}: no waveform")
    return table[:, 0], table[:, 1]


def main(out=None):
    found = runs.folders("settle_wave", out)
    if "tt" not in found:
        raise runs.RunError("no tt run of settle_wave")
    folder = found["tt"]
    netlist = runs.netlist("settle_wave", out)
    figure, axes = plt.subplots(figsize=(7.5, 5))
    for case, (code, hold, idle, before, final, error) in cases(folder / "run.log").items():
        time, difference = waveform(folder / f"settle_case_{case}")
        after = (time - SELECT_S[case])
        keep = (after > -20e-9) & (after < 1.2e-6)
        percent = 100 * np.abs(difference[keep] - final) / abs(final - before)
        label = (f"code {sum(int(bit) << place for place, bit in enumerate(code))}, {hold[0]} to {hold[1]} V{', after 5 us idle' if idle else ''}: "
                 f"{error:.1e}% at 400 ns")
        axes.semilogy(after[keep] * 1e9, np.maximum(percent, 1e-6), lw=1, label=label)
    axes.axhline(LIMIT_PCT, color="red", lw=0.8, ls=":")
    axes.axvline(SAMPLE_S * 1e9, color="grey", lw=0.8, ls=":")
    axes.text(SAMPLE_S * 1e9 + 10, LIMIT_PCT * 1.3, "limit 0.05% FS at 400 ns", fontsize=7)
    axes.set_xlim(-20, 1200)
    axes.set_ylim(1e-5, 200)
    axes.set_xlabel("time after the select edge, ns")
    axes.set_ylabel("error against the final value, % of the step")
    axes.set_title(f"readout settling into the SAR's 4 pF, settle bench with its waveform written, tt, {netlist}\n"
                   "signoff sim sweeps/plots.toml settle_wave --corner tt (make datasheet-plots)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(runs.ROOT / "doc/plots/settle_tt.png", dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:2])
