"""The lane on transistors at one corner: PRBS7 from the bench transmitter through
the channel, pads, termination, calibration switch and CTLE into the four-way bank,
every comparator on the code that the logic found on the model at the same corner.

`run_lane` follows the model's part of `model.bench` (bench `lane`): each
comparator's threshold is searched at its trained code from the model's
prediction, the whole transistor deck runs, and the 40 latch lines are sampled at
the logic's capture instants, even lines on the rising edge of its 2 GHz clock and
odd lines on the falling edge. The unrolled selection runs in logic/dfe_select.sv
under Icarus, the lag is found once by the pattern's sync, and every bit after it
is compared. The eye halves of the lane and of the model, both noiseless on the
same bits, codes and clock phase, give the model's agreement.
"""

import dataclasses
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, channel, codes, logic_sim, measure, sar, spicerun, stateye
from .blocks import NCMP, NSLICE, NWAY, UI
from .measure import MeasureError

PERIOD4 = 4 * UI                # a way's clock period, 250 ps
T_D = 80e-12                    # design delay, raw clock edge to settled latch line at ss (decision + SR + latch)
SKEW = 1e-12                    # way 1's clock is 1 ps late: the interleave skew the model assumes
TX_START = 100e-12              # first bit leaves the transmitter here
TX_BITS = 128                   # UIs simulated after the first bit, less the 8 that the capture runs on past them
FIRST_COMPARED = 8              # the sync and the comparison start here, after the DFE has its history (128 bits compared)
BIT_RATE = 16e9

# threshold search at the trained codes, about the model's prediction: bisection
# to 0.1 mV, and where a bisection can't finish, grids to 1 mV (at ss the decisions
# interleave over about 0.6 mV near a threshold)
SEARCH_HALF = 6e-3
SEARCH_STEPS = 6
SEARCH_COARSE = 7
SEARCH_FINE = 9
SEARCH_RESOLUTION = 1e-3


def clock_plan(edge0):
    """The bench clocks: 4 GHz way clocks, complementary 2 GHz latch clocks per way,
    and the logic's 2 GHz capture clock, all in a fixed phase from edge0 (the first
    50 % crossing of way 0's clock)."""
    plan = {}
    for w in range(NWAY):
        first = edge0 + w * UI + (SKEW if w == 1 else 0.0)
        plan[f"ck4_{w}"] = (first, PERIOD4)
        plan[f"ck2a_{w}"] = (first, 2 * PERIOD4)             # latch a open through even firings
        plan[f"ck2b_{w}"] = (first + PERIOD4, 2 * PERIOD4)   # latch b through odd firings
    # Even lines of firing j settle by way 3's edge + T_D and hold until way 0's
    # latch a opens again two firings on: capture in the middle of that window.
    capture = edge0 + (3 * UI + T_D + 2 * PERIOD4) / 2
    plan["clk_logic"] = (capture, 2 * PERIOD4)
    return plan


def _pulse(name, node, first, period):
    """A bench clock: 0 to vdd, 15 ps edges, 50 % duty, first 50 % rising crossing at `first`, 50 ohm source."""
    edge = blocks.CLK_EDGE
    high = period / 2 - edge
    return [f"V{name} {node}_s 0 PULSE(0 {{vdd}} {first - edge / 2:.6g} {edge:.3g} {edge:.3g} {high:.6g} {period:.6g})",
            f"R{name} {node}_s {node} 50"]


def lane_deck(corner, fields, dvt, bits, plan, stop, step):
    chan = corner.folder / "channel.sp"
    channel.write_spice(chan, delay=False)
    lines = [spicerun.preamble(corner, "lane")]
    # 1 Gohm from every node to ground, as in the bank's decks: without a shunt the
    # whole deck's operating point did not converge at ff with some trained codes
    # (notes/lane-operating-point-at-ff.md), and at 1 Tohm the DAC's latch nodes,
    # which float between code loads, stopped the deck at tt (notes/lane-shunt-at-tt.md)
    lines.append(".options rshunt=1e9")
    lines.append(".options klu")
    lines.append(f'.include "{chan}"')
    lines += blocks._ip_supplies()
    lines += blocks.tx_lines(bits, TX_START)
    lines.append("Xch txp txn padp padn channel")
    for w in range(NWAY):
        for kind in ("ck4", "ck2a", "ck2b"):
            net = f"{kind}_{w}"
            lines += _pulse(net, net, *plan[net])
    clock_nets = [f"ck4_{w}" for w in range(NWAY)] + [f"ck2{s}_{w}" for w in range(NWAY) for s in "ab"]
    lines += _pulse("clk_logic", "clk_logic", *plan["clk_logic"])
    lines.append("Cclk_logic clk_logic 0 2f")
    lines.append(blocks._rx_instance(fields, dvt, clock_nets))
    # The codes were loaded before the run: ld starts high, so the DACs hold the codes
    # from the operating point on, and code_load is low.
    for w in range(NWAY):
        lines += blocks.code_load_lines(f"cl{w}", [(0.0, 0)])
        lines.append(f".ic v(xrx.xway{w}.ld)={corner.vdd:.6g}")
    # The logic's input pins and the route to them on each latch line.
    for w in range(NWAY):
        for k in range(NCMP):
            for s in "ab":
                lines.append(f"Cq{w}{k}{s} q{w}{k}{s} 0 {{0.5f + 20*cwire}}")
    vectors = ["v(xrx.outp)", "v(xrx.outn)", "v(clk_logic)", "i(vdd)"] + [f"v(ck4_{w})" for w in range(NWAY)]
    vectors += [f"v(q{w}{k}{s})" for w in range(NWAY) for k in range(NCMP) for s in "ab"]
    lines.append(f".tran {step:.3g} {stop:.6g} 0 {step:.3g}")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata lane.txt " + " ".join(vectors))
    lines += spicerun.ENDING
    lines.append(".endc")
    lines.append(".end")
    names = ["op", "on", "clk", "idd"] + [f"ck4_{w}" for w in range(NWAY)]
    names += [f"q{w}{k}{s}" for w in range(NWAY) for k in range(NCMP) for s in "ab"]
    return "\n".join(lines) + "\n", names


def capture(t, vec, vdd, plan):
    """Decisions s[n, k] from the latch lines at the logic's capture instants.

    Firing j of way w decides UI n = 4j + w. Even firings are read from the a
    lines at the rising edges of the logic clock, odd ones from the b lines at its
    falling edges. Returns (s, unsettled, setup, hold, instants)."""
    rises = measure.crossings(t, vec["clk"], vdd / 2, "rise")
    falls = measure.crossings(t, vec["clk"], vdd / 2, "fall")
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError("the logic clock has no edges to capture on")
    first = plan["clk_logic"][0]                 # the first rising edge captures firing 0
    n_ui = 4 * (2 * len(rises) + 2)
    s = np.zeros((n_ui, NCMP), np.uint8)
    unsettled = np.zeros((n_ui, NCMP), bool)
    filled = np.zeros(n_ui, bool)
    slack = {"setup": np.inf, "hold": np.inf}
    for edges, side, parity in ((rises, "a", 0), (falls, "b", 1)):
        changes = np.concatenate([measure.transitions(t, vec[f"q{w}{k}{side}"], vdd)
                                  for w in range(NWAY) for k in range(NCMP)])
        for when in edges:
            j = int(round((when - first - parity * PERIOD4) / (2 * PERIOD4))) * 2 + parity
            for w in range(NWAY):
                n = 4 * j + w
                if n < 0 or n >= n_ui:
                    continue
                levels = np.array([measure.sample(t, vec[f"q{w}{k}{side}"], [when])[0] for k in range(NCMP)])
                s[n], unsettled[n] = measure.to_bits(levels, vdd)
                filled[n] = True
        if len(edges):
            setup, hold = measure.capture_slack(changes, edges[1:-1] if len(edges) > 2 else edges)
            slack["setup"] = min(slack["setup"], setup)
            slack["hold"] = min(slack["hold"], hold)
    last = int(np.nonzero(filled)[0].max()) + 1 if filled.any() else 0
    return s[:last], unsettled[:last], filled[:last], slack


@dataclasses.dataclass
class Decisions:
    received: np.ndarray        # the logic's data bits, UI 0 on
    captured: np.ndarray        # [UI, comparator] the five comparators' decisions as the logic captured them
    unsettled: np.ndarray       # [UI, comparator] lines caught within a quarter of vdd of mid-rail
    slack: dict                 # worst setup and hold of the captured lines at the logic's instants


def decide(t, vec, vdd, plan):
    """The logic's decisions from the latch lines: capture at its instants, then the
    unrolled selection of logic/dfe_select.sv under Icarus. A trailing part word is
    padded for the selection and left out of the result."""
    s, unsettled, filled, slack = capture(t, vec, vdd, plan)
    if len(s) < 2 * 32 or not filled.all():
        raise MeasureError("the capture left UIs without a decision")
    words = -(-len(s) // 32)
    padded = np.zeros((words * 32, NCMP), np.uint8)
    padded[:len(s)] = s
    data, _ = logic_sim.select(padded.reshape(words, 32, NCMP))
    return Decisions(data.reshape(-1)[:len(s)], s, unsettled, slack)


def chosen_slices(sent, lag, uis):
    """The comparator whose branch the two previous bits sent choose, for each UI."""
    a, b = sent[uis - 1 - lag], sent[uis - 2 - lag]
    return (uis % NWAY) * NCMP + 2 * (a == 0) + (b == 0)


@dataclasses.dataclass
class TransistorRun:
    t: np.ndarray
    vectors: dict
    plan: dict
    cpu: float                  # s, the ngspice process's, a retry included
    statistics: spicerun.Statistics


def transistor_run(corner, fields, dvt, edge0, sent, step=None):
    """The whole transistor deck with fixed codes, at the line decks' step unless another is given."""
    step = blocks.TSTEP_LINE if step is None else step
    plan = clock_plan(edge0)
    stop = edge0 + TX_BITS * UI + 2 * PERIOD4 + T_D + 200e-12
    deck, names = lane_deck(corner, fields, dvt, sent, plan, stop, step)
    text, cpu = spicerun.run_line_deck(corner, "lane", deck, step, blocks.TSTEP_RETRY, minutes=40)
    t, vec = measure.read_wrdata(corner.folder / "lane.txt", names)
    return TransistorRun(t, vec, plan, cpu, spicerun.statistics(text))


def search(corner, fields, dvt, predicted):
    """Thresholds at the trained codes by bisection about the prediction; grids where
    a bisection ends at its bracket or a decision resolves late."""
    try:
        return sar.input_search(corner, "vth", fields, dvt, predicted.copy(), SEARCH_HALF, SEARCH_STEPS)
    except MeasureError as error:
        print(f"bisection: {error}; thresholds by grids instead")
    return blocks.thresholds(corner, fields, dvt, "vth", center=predicted.copy(), half=SEARCH_HALF,
                             coarse=SEARCH_COARSE, fine=SEARCH_FINE, resolution=SEARCH_RESOLUTION)


def first_edge(model):
    """Way 0's first edge: the main cursor of bit 0 at the bank, less the sampling delay.

    The lane's channel leaves out its delay line (channel.fit_delay(), about 2.6 ns),
    so every clock and the capture come that much earlier than through the whole
    channel, and the deck does not simulate the receiver idle while bit 0 is in flight."""
    edge0 = TX_START + model.t_peak - channel.fit_delay() - model.aperture
    if edge0 < 100e-12:
        raise MeasureError(f"way 0's first edge would fall at {edge0 * 1e12:.0f} ps, before the circuit has settled")
    return edge0


@dataclasses.dataclass
class Lane:
    dvt: np.ndarray
    codes: np.ndarray           # fields
    predicted: np.ndarray       # thresholds at the codes, by the model, V
    vth: np.ndarray             # and searched on the bank, V
    transistor: TransistorRun
    decisions: Decisions
    lag: int
    errors: int                 # data errors and unsettled chosen lines
    unsettled: int
    uis: np.ndarray             # the compared UIs
    margin: float               # V
    worst: int                  # index into uis
    lane_halves: np.ndarray     # [way, (one, zero)] V
    model_halves: np.ndarray
    error_pct: float
    energy: float               # J a bit


def trained(model):
    """The trained codes' fields, the lane's mismatch draw and the thresholds that the model predicts."""
    fields = codes.check(model.training.codes)
    if fields.shape != (NSLICE,):
        raise MeasureError(f"the training left {fields.size} codes, not {NSLICE}")
    return fields, blocks.mismatch(), model.params.threshold(np.arange(NSLICE), fields)


def simulate(corner, model, step=None, vth=None):
    """The lane with the codes that the logic found on the model and its figures. The
    thresholds at those codes are searched beside the whole deck unless given."""
    fields, dvt, predicted = trained(model)
    params = model.params
    edge0 = first_edge(model)
    sent = measure.prbs7(TX_BITS + 64)

    if vth is None:
        with ThreadPoolExecutor(max_workers=2) as pool:
            lane_run = pool.submit(transistor_run, corner, fields, dvt, edge0, sent, step)
            vth = search(corner, fields, dvt, predicted)
            transistor = lane_run.result()
    else:
        transistor = transistor_run(corner, fields, dvt, edge0, sent, step)
    t, vec, plan = transistor.t, transistor.vectors, transistor.plan

    # bits
    decisions = decide(t, vec, corner.vdd, plan)
    lag = measure.sync_lag(decisions.received, sent, FIRST_COMPARED)
    errors, bits = measure.count_errors(decisions.received, sent, lag, FIRST_COMPARED)
    uis = np.arange(FIRST_COMPARED, FIRST_COMPARED + bits)
    slices = chosen_slices(sent, lag, uis)
    unsettled = int(np.count_nonzero(decisions.unsettled[uis, slices % NCMP]))
    want = sent[uis - lag]

    # margin and eye halves at each comparator's sampling instant
    diff = vec["op"] - vec["on"]
    edges = {w: measure.crossings(t, vec[f"ck4_{w}"], corner.vdd / 2, "rise") for w in range(NWAY)}
    instants = np.array([edges[n % NWAY][n // NWAY] for n in uis]) + model.aperture
    signal = measure.sample(t, diff, instants)
    margin, worst = measure.worst_margin(signal, vth[slices], want)
    lane_halves = measure.eye_halves(signal, vth[slices], want, uis % NWAY)
    aligned = np.concatenate([np.full(lag, sent[0]), sent])
    levels = stateye.levels(params, aligned, int(uis[0]), int(uis[-1]) + 1)
    model_halves = measure.eye_halves(levels, predicted[slices], want, uis % NWAY)
    error_pct = measure.eye_error_pct(model_halves, lane_halves)

    energy = measure.energy_per_bit(t, vec["idd"], corner.vdd, instants[0], instants[0] + bits * UI, BIT_RATE)
    return Lane(dvt, fields, predicted, vth, transistor, decisions, lag, errors + unsettled, unsettled, uis,
                margin, worst, lane_halves, model_halves, error_pct, energy)


def run_lane(corner, model):
    """The lane with the codes that the logic found on the model; prints its figures."""
    lane = simulate(corner, model)
    report(corner, model, lane.dvt, lane.codes, lane.predicted, lane.vth, lane.lane_halves, lane.model_halves)
    figures(lane)
    return lane.errors


def figures(lane):
    decisions, statistics = lane.decisions, lane.transistor.statistics
    print(f"sync lag {lane.lag} bits; compared UI {lane.uis[0]} to {lane.uis[-1]}; worst margin at UI {lane.uis[lane.worst]}")
    print(f"errors = {lane.errors}")
    print(f"bits = {len(lane.uis)}")
    print(f"unsettled_lines = {lane.unsettled}")
    print(f"margin_mv = {lane.margin * 1e3:.2f}")
    print(f"eye_error_pct = {lane.error_pct:.2f}")
    print(f"threshold_error_mv = {np.max(np.abs(lane.vth - lane.predicted)) * 1e3:.2f}")
    print(f"energy_pj_bit = {lane.energy * 1e12:.4f}")
    print(f"capture_setup_ps = {decisions.slack['setup'] * 1e12:.1f}")
    print(f"capture_hold_ps = {decisions.slack['hold'] * 1e12:.1f}")
    print(f"capture_window_ps = {(decisions.slack['setup'] + decisions.slack['hold']) * 1e12:.1f}")
    print(f"deck: {statistics.points} time points ({statistics.rejected} rejected),"
          f" {statistics.iterations} Newton iterations, {lane.transistor.cpu / 60:.2f} CPU-minutes")
    print(f"cpu_s_per_bit = {lane.transistor.cpu / TX_BITS:.3f}")


def report(corner, model, dvt, fields, predicted, vth, lane_halves, model_halves):
    zero = codes.check(model.training.zero)
    print(f"lane at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print("comparators (offset drawn = dvtp - dvtn; thresholds predicted by the model and measured at the codes):")
    print("  slice  offset_drawn_mV  zero_code  code  predicted_mV  threshold_mV")
    for i in range(NSLICE):
        print(f"  {blocks.slice_name(i)}  {(dvt[i, 0] - dvt[i, 1]) * 1e3:+7.2f}  {codes.text(zero[i]):>4}"
              f"  {codes.text(fields[i]):>4}  {predicted[i] * 1e3:+7.2f}  {vth[i] * 1e3:+7.2f}")
    print("eye halves, noiseless, mV (worst 1 over its threshold / worst 0 under it):")
    for w in range(NWAY):
        print(f"  way {w}: lane {lane_halves[w, 0] * 1e3:6.2f} / {lane_halves[w, 1] * 1e3:6.2f}"
              f"   model {model_halves[w, 0] * 1e3:6.2f} / {model_halves[w, 1] * 1e3:6.2f}")
        print(f"lane_eye_w{w}_one_mv = {lane_halves[w, 0] * 1e3:.2f}")
        print(f"lane_eye_w{w}_zero_mv = {lane_halves[w, 1] * 1e3:.2f}")
