"""Plots for the datasheet, from a lane bench's run folder (no simulation here).

    python -m model.plots eye RUN_FOLDER doc/lane_eye_tt.png
    python -m model.plots model_eye RUN_FOLDER doc/model_eye_tt.png
    python -m model.plots bathtub RUN_FOLDER doc/model_bathtub_tt.png
    python -m model.plots training RUN_FOLDER doc/training_tt.png
    python -m model.plots layout FLOW_RUN_FOLDER doc/routed_logic.png   (or a DEF file)

The eye is the differential signal at the bank's input, folded on the way clocks'
edges, with the comparators' sampling instant marked. The bathtub is the model's
error probability against sampling phase with the trained codes, and the training
trace the thresholds of the 20 codes that the logic drove from reset, in LSB from
each comparator's offset. The layout is the routed logic's cells where the flow
placed them (its final DEF), coloured by block.
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

from . import codes, measure, stateye
from .blocks import NCMP, NSLICE, NWAY, UI
from .lane import FIRST_COMPARED, TX_BITS
from .params import ModelParams

NAMES = ["op", "on", "clk", "idd"] + [f"ck4_{w}" for w in range(NWAY)]
NAMES += [f"q{w}{k}{s}" for w in range(NWAY) for k in range(NCMP) for s in "ab"]


def _aperture(log):
    """The sampling instant after the way clock's edge, as the bench printed it."""
    found = re.findall(r"^aperture_ps = ([-\d.eE+]+)$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"{log}: {len(found)} lines give aperture_ps, not one")
    return float(found[0]) * 1e-12


CORNER_VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def eye(folder, out):
    corner = Path(folder).name.split("_", 1)[0]
    if corner not in CORNER_VDD:
        raise measure.MeasureError(f"{folder} is not a lane run at tt, ss or ff")
    vdd = CORNER_VDD[corner]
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
    aperture = _aperture(Path(folder) / "command.log")
    ax.axvline(aperture * 1e12, color="k", lw=0.8, ls="--")
    ax.text(aperture * 1e12 + 1, ax.get_ylim()[0] * 0.9, f"sampling instant (+{aperture * 1e12:.1f} ps)", fontsize=7)
    _bank_axes(ax, "time from the way's clock edge at its input (ps)",
               f"lane on transistors, {corner}: bank input on the way clocks")
    _save(fig, ax, out)


def _save(fig, ax, out):
    """Grid, layout and the file: the end of every plot here."""
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def _bank_axes(ax, xlabel, title):
    ax.set_xlabel(xlabel)
    ax.set_ylabel("bank input, differential (mV)")
    ax.set_title(title, fontsize=9)


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(5.5, 3.6), dpi=90)


def _training_result(folder):
    path = Path(folder) / "training" / "result.json"
    if not path.is_file():
        raise measure.MeasureError(f"no training result in {folder}")
    return json.loads(path.read_text())


def bathtub(folder, out):
    params = ModelParams.from_json(Path(folder) / "params.json")
    eye = stateye.statistical_eye(params, codes.check(_training_result(folder)["codes"]))
    fig, ax = _figure()
    for w in range(NWAY):
        ax.semilogy(eye.phases * 1e12, np.maximum(eye.bathtub[w], 1e-40), lw=1, label=f"way {w}")
    ax.axhline(stateye.TARGET, color="k", lw=0.6, ls="--")
    ax.set_ylim(1e-40, 1)
    ax.set_xlabel("sampling phase from the bench clock phase (ps)")
    ax.set_ylabel("error probability (estimate)")
    ax.set_title(f"model at {params.corner}: opening {eye.h_open_ui:.2f} UI at 1e-12", fontsize=9)
    ax.legend(fontsize=7)
    _save(fig, ax, out)


def model_eye(folder, out):
    """The model's noiseless eye: for each compared UI of the lane's PRBS7, the level
    at the bank from its way's pulse response, over a UI about the sampling instant."""
    params = ModelParams.from_json(Path(folder) / "params.json")
    sent = measure.prbs7(TX_BITS + 64)
    d = 2.0 * sent - 1
    k = stateye.FIRST_CURSOR + np.arange(params.cursors.shape[1])
    phases = np.linspace(-params.ui / 2, params.ui / 2, 41)
    table = {w: np.array([stateye.cursors_at(params, w, p) for p in phases]) for w in range(NWAY)}
    fig, ax = _figure()
    for n in range(FIRST_COMPARED, TX_BITS):
        history = d[np.clip(n - k, 0, sent.size - 1)]
        trace = (params.mid + table[n % NWAY] @ history) * 1e3
        ax.plot(phases * 1e12, trace, color="tab:red" if sent[n] else "tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(0, color="k", lw=0.8, ls="--")
    _bank_axes(ax, "time from the sampling instant (ps)", f"model at {params.corner}: noiseless eye from the pulse responses")
    _save(fig, ax, out)


def training(folder, out):
    params = ModelParams.from_json(Path(folder) / "params.json")
    trace = _training_result(folder)["trace"]
    if len(trace) < 2:
        raise measure.MeasureError(f"the training trace in {folder} has fewer than two points")
    if any(len(point) != 2 or len(point[1]) != NSLICE for point in trace):
        raise measure.MeasureError(f"the training trace in {folder} does not hold 20 codes at every point")
    times = np.array([point[0] for point in trace])
    steps = codes.position([point[1] for point in trace], params.zero_step)
    fig, ax = _figure()
    for i in range(steps.shape[1]):
        way, k = divmod(i, NCMP)
        ax.step(times, steps[:, i], where="post", lw=0.7, color=f"C{k}", label=f"k{k}" if way == 0 else None)
    ax.set_xlabel("link time from reset release (us)")
    ax.set_ylabel("threshold from the offset (LSB)")
    ax.set_title("training on the model: the 20 codes (colour: comparator k of its way)", fontsize=9)
    ax.legend(fontsize=7, ncol=5)
    _save(fig, ax, out)


# the kinds of cell, by master and instance name, in the order of the legend
KINDS = [("registers", lambda name, master: master.startswith("DFF") or master.startswith("DHL")),
         ("clock tree", lambda name, master: name.startswith(("clkbuf", "clkload", "cts", "CTS"))),
         ("buffers of the flow's repair", lambda name, master: name.startswith(
             ("hold", "rebuffer", "load_slew", "wire", "split", "input", "output", "max_length", "place"))),
         ("tie, tap and fill cells", lambda name, master: master.startswith(("TIE", "TAPCELL", "FILL", "DECAP"))),
         ("logic", lambda name, master: True)]


def def_cells(text):
    """(die (x0, y0, x1, y1) in um, [(name, master, x, y) um]) from a DEF's DIEAREA and
    its placed components."""
    units = re.findall(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.findall(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if len(units) != 1 or len(die) != 1:
        raise measure.MeasureError("the DEF has no single UNITS or DIEAREA line")
    scale = float(units[0])
    block = re.search(r"(?s)^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M)
    if not block:
        raise measure.MeasureError("the DEF has no COMPONENTS section")
    cells = [(name.replace("\\", ""), master, int(x) / scale, int(y) / scale) for name, master, x, y in
             re.findall(r"-\s+(\S+)\s+(\S+)\s+\+\s+(?:SOURCE\s+\S+\s+\+\s+)?(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                        block.group(1))]
    if not cells:
        raise measure.MeasureError("the DEF places no component")
    return tuple(int(v) / scale for v in die[0]), cells


def layout(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if str(folder).endswith(".def"):
        defs = [Path(folder)] if Path(folder).is_file() else []
    else:
        defs = sorted(Path(folder).glob("results/*/*/*/6_final.def"))
    if len(defs) != 1:
        raise measure.MeasureError(f"{folder} holds {len(defs)} final DEFs, not one")
    die, cells = def_cells(defs[0].read_text())
    fig, ax = plt.subplots(figsize=(6.0, 6.4), dpi=100)
    left = list(cells)
    for label, test in KINDS:
        mine = [c for c in left if test(c[0], c[1])]
        left = [c for c in left if not test(c[0], c[1])]
        ax.scatter([c[2] for c in mine], [c[3] for c in mine], s=0.6, label=f"{label} ({len(mine)})", rasterized=True)
    ax.set_xlim(die[0], die[2])
    ax.set_ylim(die[1], die[3])
    ax.set_aspect("equal")
    ax.set_xlabel("x, um")
    ax.set_ylabel("y, um")
    ax.set_title(f"rx_logic on asap7, {defs[0].stem}: {len(cells)} cells, {die[2] - die[0]:.0f} x {die[3] - die[1]:.0f} um",
                 fontsize=9)
    ax.legend(fontsize=7, markerscale=8, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=2)
    _save(fig, ax, out)


PLOTS = {"eye": eye, "model_eye": model_eye, "bathtub": bathtub, "training": training, "layout": layout}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit("usage: python -m model.plots eye|model_eye|bathtub|training|layout RUN_FOLDER OUT.png")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
