"""The lane on transistors at one corner: PRBS7 from the bench transmitter through
the channel, pads, termination, calibration switch and CTLE into the four-way bank,
every comparator on its own reference.

Run by signoff as the command of bench `lane` (`signoff sim signoff/rx.toml lane
--corner tt`). Steps:
 1. block simulations at the corner: the front end's full-swing pulse responses
    at the bank (R1); each comparator's zero code by a code search at 0 V; its
    thresholds by bisection; its sampling instant;
 2. codes: zero code plus T(a,b) = mid + a*h1 + b*h2 (E at mid + h0), rounded to
    the reference's steps and checked against the measured thresholds;
 3. the whole transistor deck with those codes;
 4. the 40 latch lines sampled at the logic's capture instants, even lines on the
    rising edge of the logic's 2 GHz clock and odd lines on the falling edge (R7);
    the unrolled selection in logic/dfe_select.sv under Icarus; the lag found once
    by the pattern's sync; every bit after it compared.
Prints errors, bits, margin_mv, energy_pj_bit, the capture window and cpu_s_per_bit.
"""

import sys
import time

import numpy as np

from . import blocks, channel, logic_sim, measure, spicerun
from .blocks import NCMP, NSLICE, NWAY, UI
from .measure import MeasureError

PERIOD4 = 4 * UI                # a way's clock period, 250 ps
LSB_DESIGN = 3.35e-3            # the reference's designed step, V; the codes are then checked by measured thresholds
T_D = 80e-12                    # design delay, raw clock edge to settled latch line at ss (decision + SR + latch)
SKEW = 1e-12                    # way 1's clock is 1 ps late: the interleave skew the model assumes
TX_START = 100e-12              # first bit leaves the transmitter here
TX_BITS = 168                   # bits sent: five whole words captured, the first (32 UI) warm-up, 128 compared
FIRST_COMPARED = 32             # the sync and the comparison start here, after the DFE has its history
BIT_RATE = 16e9
OFFSET_SPAN = 80e-3             # the first search for an offset: +-80 mV (over 5 sigma of 15 mV), then the whole bracket


def targets(cur):
    """Target thresholds (V) of the five comparators of a way: S(a,b) = mid + a h1 + b h2, E = mid + h0."""
    out = []
    for k in range(NCMP - 1):
        a = 1 if k < 2 else -1
        b = 1 if k % 2 == 0 else -1
        out.append(cur["mid"] + a * cur["h1"] + b * cur["h2"])
    out.append(cur["mid"] + cur["h0"])
    return np.array(out * NWAY)


def train_codes(corner, dvt, target):
    """Codes nearest to each target threshold, from measured thresholds.

    The threshold at code 0 (the offset, whole bracket), then at the code that the
    designed step predicts; each comparator's own step from the two; one correction
    and its measurement where a code moves. Returns (zero codes, codes, thresholds
    at the codes, offsets at code 0, steps), volts."""
    vth0 = blocks.thresholds(corner, np.zeros(NSLICE, int), dvt, "vth_zero", center=np.zeros(NSLICE),
                             half=OFFSET_SPAN, resolution=1.2e-3)
    codes = np.array([measure.to_code((target[i] - vth0[i]) * 1e3, LSB_DESIGN * 1e3) for i in range(NSLICE)])
    # The first search spans the designed step's prediction with room for a step 50 % off.
    predicted = vth0 + codes * LSB_DESIGN
    vth = blocks.thresholds(corner, codes, dvt, "vth_first", center=predicted,
                            half=24e-3 + 0.5 * np.max(np.abs(codes)) * LSB_DESIGN)
    lsb = np.where(np.abs(codes) >= 4, (vth - vth0) / np.where(codes == 0, 1, codes), LSB_DESIGN)
    if np.any(lsb <= 0):
        raise MeasureError(f"a reference moves against its code: {blocks.slice_name(int(np.argmin(lsb)))}")
    step = np.array([measure.to_code((target[i] - vth[i]) * 1e3, lsb[i] * 1e3) for i in range(NSLICE)])
    if np.any(step != 0):
        second = codes + step
        for i in range(NSLICE):
            measure.code_bits(int(second[i]))        # end of reach is an error, never a clamp
        vth2 = blocks.thresholds(corner, second, dvt, "vth_second", center=vth + step * lsb)
        better = np.abs(vth2 - target) < np.abs(vth - target)
        codes = np.where(better, second, codes)
        vth = np.where(better, vth2, vth)
    zero = np.array([measure.to_code(-vth0[i] * 1e3, lsb[i] * 1e3) for i in range(NSLICE)])
    return zero, codes, vth, vth0, lsb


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


def lane_deck(corner, codes, dvt, bits, plan, stop):
    chan = corner.folder / "channel.sp"
    channel.write_spice(chan)
    lines = [spicerun.preamble(corner, "lane")]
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
    lines.append(blocks._rx_instance(codes, dvt, clock_nets))
    # The logic's input pins and the route to them on each latch line.
    for w in range(NWAY):
        for k in range(NCMP):
            for s in "ab":
                lines.append(f"Cq{w}{k}{s} q{w}{k}{s} 0 {{0.5f + 20*cwire}}")
    vectors = ["v(xrx.outp)", "v(xrx.outn)", "v(clk_logic)", "i(vdd)"] + [f"v(ck4_{w})" for w in range(NWAY)]
    vectors += [f"v(q{w}{k}{s})" for w in range(NWAY) for k in range(NCMP) for s in "ab"]
    lines.append(f".tran {blocks.TSTEP_LINE:.3g} {stop:.6g} 0 {blocks.TSTEP_LINE:.3g}")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata lane.txt " + " ".join(vectors))
    lines.append(f"echo {spicerun.DONE}")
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


def main():
    begin = time.time()
    corner = spicerun.corner_from_env()
    dvt = blocks.mismatch()

    pulses = blocks.frontend_pulses(corner)
    cur = blocks.cursors(pulses)
    target = targets(cur)
    zero, codes, vth, vth0, lsb = train_codes(corner, dvt, target)
    t_ap = blocks.aperture(corner, codes, vth, dvt)

    # Way 0's first clock edge: the main cursor of TX bit 0 at the bank, less the sampling delay.
    edge0 = TX_START + cur["t_peak"] - float(np.mean(t_ap))
    if edge0 < 100e-12:
        raise MeasureError(f"way 0's first edge would fall at {edge0 * 1e12:.0f} ps, before the circuit has settled")
    plan = clock_plan(edge0)
    sent = measure.prbs7(TX_BITS + 64)
    stop = TX_START + TX_BITS * UI + cur["t_peak"] + 2 * PERIOD4 + T_D + 200e-12
    deck, names = lane_deck(corner, codes, dvt, sent, plan, stop)
    text, cpu = spicerun.run_line_deck(corner, "lane", deck, blocks.TSTEP_LINE, blocks.TSTEP_RETRY, minutes=80)
    t, vec = measure.read_wrdata(corner.folder / "lane.txt", names)

    s, unsettled, filled, slack = capture(t, vec, corner.vdd, plan)
    n_words = (len(s) // 32)
    if n_words < 2 or not filled[:n_words * 32].all():
        raise MeasureError("the capture left UIs without a decision")
    words = s[:n_words * 32].reshape(n_words, 32, NCMP)
    data, _ = logic_sim.select(words)
    received = data.reshape(-1)
    lag = measure.sync_lag(received, sent, FIRST_COMPARED)
    errors, bits = measure.count_errors(received, sent, lag, FIRST_COMPARED)
    stop_n = FIRST_COMPARED + bits
    # A line caught unsettled on the chosen branch counts as an error too.
    chosen = []
    for n in range(FIRST_COMPARED, stop_n):
        a, b = sent[n - 1 - lag], sent[n - 2 - lag]
        chosen.append(2 * (a == 0) + (b == 0))
    chosen = np.array(chosen)
    bad_lines = int(np.count_nonzero(unsettled[np.arange(FIRST_COMPARED, stop_n), chosen]))

    # Margin: the bank's input at each chosen comparator's sampling instant against its threshold.
    diff = vec["op"] - vec["on"]
    signal, thresh, want = [], [], []
    edges = {w: measure.crossings(t, vec[f"ck4_{w}"], corner.vdd / 2, "rise") for w in range(NWAY)}
    for n, k in zip(range(FIRST_COMPARED, stop_n), chosen):
        w, j = n % 4, n // 4
        i = w * NCMP + k
        signal.append(measure.sample(t, diff, [edges[w][j] + t_ap[i]])[0])
        thresh.append(vth[i])
        want.append(sent[n - lag])
    margin, worst = measure.worst_margin(np.array(signal), np.array(thresh), np.array(want))
    t0 = edges[FIRST_COMPARED % 4][FIRST_COMPARED // 4]
    t1 = t0 + bits * UI
    energy = measure.energy_per_bit(t, vec["idd"], corner.vdd, t0, t1, BIT_RATE)

    print(f"lane at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print("front end (full-swing pulse responses at the bank, mV):")
    print(f"  h0 {cur['h0'] * 1e3:.1f}  h1 {cur['h1'] * 1e3:.1f}  h2 {cur['h2'] * 1e3:.1f}  h3 {cur['h3'] * 1e3:.1f}"
          f"  h-1 {cur['h-1'] * 1e3:.1f}  level {cur['level'] * 1e3:.1f}  mid {cur['mid'] * 1e3:.2f}"
          f"  peak at {cur['t_peak'] * 1e12:.1f} ps")
    print(f"  h0 of + and - pulses {cur['h0_pos'] * 1e3:.1f} / {cur['h0_neg'] * 1e3:.1f}")
    print("comparators (offset drawn = dvtp - dvtn; thresholds measured at the final codes):")
    print("  slice  offset_drawn_mV  zero_code  target_mV  code  threshold_mV  aperture_ps")
    for i in range(NSLICE):
        print(f"  {blocks.slice_name(i)}  {(dvt[i, 0] - dvt[i, 1]) * 1e3:+7.2f}  {int(zero[i]):+4d}"
              f"  {target[i] * 1e3:+7.2f}  {int(codes[i]):+4d}  {vth[i] * 1e3:+7.2f}  {t_ap[i] * 1e12:6.2f}")
    print(f"sync lag {lag} bits; compared UI {FIRST_COMPARED} to {stop_n - 1}; unsettled chosen lines {bad_lines}")
    print(f"worst margin at UI {FIRST_COMPARED + worst}")
    print(f"h0_mv = {cur['h0'] * 1e3:.2f}")
    print(f"h1_mv = {cur['h1'] * 1e3:.2f}")
    print(f"h2_mv = {cur['h2'] * 1e3:.2f}")
    print(f"errors = {errors + bad_lines}")
    print(f"bits = {bits}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"energy_pj_bit = {energy * 1e12:.4f}")
    print(f"capture_setup_ps = {slack['setup'] * 1e12:.1f}")
    print(f"capture_hold_ps = {slack['hold'] * 1e12:.1f}")
    print(f"capture_window_ps = {(slack['setup'] + slack['hold']) * 1e12:.1f}")
    print(f"cpu_s_per_bit = {cpu / TX_BITS:.3f}")
    print(f"bench_minutes = {(time.time() - begin) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
