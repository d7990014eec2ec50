"""Plots for the datasheet, from a lane run's own folder (no simulation here).

    python -m model.plots eye RUN_FOLDER docs/lane_eye_tt.png

The eye: the differential signal at the bank's input, folded on the way clocks'
edges (each UI from its own way's clock), with each comparator's threshold marked.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .blocks import NCMP, NWAY, UI
from .lane import FIRST_COMPARED, TX_BITS

NAMES = ["op", "on", "clk", "idd"] + [f"ck4_{w}" for w in range(NWAY)]
NAMES += [f"q{w}{k}{s}" for w in range(NWAY) for k in range(NCMP) for s in "ab"]


def _mean_aperture(log):
    """The mean sampling instant after the way clock's edge, from the lane's printed table."""
    rows = [line.split() for line in Path(log).read_text().splitlines() if line.strip().startswith("w") and "k" in line.split()[0]]
    values = [float(row[-1]) for row in rows if len(row) == 7]
    if len(values) != NWAY * NCMP:
        raise measure.MeasureError(f"{log}: the comparator table has {len(values)} rows, not {NWAY * NCMP}")
    return float(np.mean(values)) * 1e-12


def eye(folder, out, vdd=0.7):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, vec = measure.read_wrdata(Path(folder) / "lane.txt", NAMES)
    diff = (vec["op"] - vec["on"]) * 1e3
    sent = measure.prbs7(TX_BITS + 64)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    window = np.linspace(-UI, UI, 161)
    for w in range(NWAY):
        edges = measure.crossings(t, vec[f"ck4_{w}"], vdd / 2, "rise")
        for j, edge in enumerate(edges):
            n = 4 * j + w
            if n < FIRST_COMPARED or n >= TX_BITS - 4 or edge + UI > t[-1]:
                continue
            trace = np.interp(edge + window, t, diff)
            ax.plot(window * 1e12, trace, color="tab:red" if sent[n] else "tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(0, color="k", lw=0.6)
    aperture = _mean_aperture(Path(folder) / "command.log")
    ax.axvline(aperture * 1e12, color="k", lw=0.8, ls="--")
    ax.text(aperture * 1e12 + 1, ax.get_ylim()[0] * 0.9, f"sampling instant (+{aperture * 1e12:.1f} ps)", fontsize=7)
    ax.set_xlabel("time from the way's clock edge at its input (ps)")
    ax.set_ylabel("bank input, differential (mV)")
    ax.set_title("lane on transistors, tt: bank input on the way clocks", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        sys.exit("usage: python -m model.plots eye RUN_FOLDER OUT.png")
    eye(sys.argv[2], sys.argv[3])
