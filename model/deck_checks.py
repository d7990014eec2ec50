"""The lane's cheaper decks against their fuller forms at one corner, outside CI.

    python -m model.deck_checks delay          the front end's pulses with and without the channel's delay line
    python -m model.deck_checks step A B       the lane's deck at largest steps A and B

Each prints the differences as figures and fails where they pass LEVEL_TOLERANCE
or any decision differs.
"""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, characterise, lane, measure, spicerun
from .bench import TrainingFailed
from .blocks import UI
from .measure import MeasureError
from .params import FIRST_CURSOR, ParamsError

LEVEL_TOLERANCE = 0.1e-3       # V, on every level compared


class Differs(RuntimeError):
    """The cheaper deck's result is not the fuller one's."""


def beside(corner, name):
    """The corner with its own subfolder, so that two forms of a deck keep their files apart."""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    return dataclasses.replace(corner, folder=folder)


# the channel's delay line

@dataclasses.dataclass
class DelayComparison:
    pulse: float                # V, largest difference of either polarity over the whole response
    levels: float               # V, of the settled levels
    differences: np.ndarray     # V, of the mean response at the model's cursor instants, FIRST_CURSOR on
    lane: float                 # V, the cursors' differences summed over the lane's bits, the worst UI
    peak: float                 # s, the peak's shift once the delay is taken off


def superposed(differences, cursors, signs, uis):
    """The level change at each UI of `uis` from cursor differences (cursor k at
    differences[j] for k = cursors[j]) on data of the given signs (+-1)."""
    signs = np.asarray(signs, float)
    change = np.zeros(len(uis))
    for j, n in enumerate(uis):
        inside = (n - cursors >= 0) & (n - cursors < len(signs))
        change[j] = np.sum(differences[inside] * signs[n - cursors[inside]])
    return change


def compare_pulses(whole, bare, bits):
    """Pulse responses through the whole channel against those without its delay line,
    on the same grid once the delay is taken off the first. `bits` are the lane's."""
    # the two grids come from np.arange over shifted ends and may differ by their last point
    n = min(len(whole.tau), len(bare.tau))
    offsets = whole.tau[:n] - whole.delay
    if bare.delay != 0 or max(len(whole.tau), len(bare.tau)) > n + 1 or not np.allclose(bare.tau[:n], offsets,
                                                                                          atol=1e-15):
        raise MeasureError("the two pulse responses are not on the same grid once the delay is taken off")
    pulse = max(np.max(np.abs(whole.plus[:n] - bare.plus[:n])), np.max(np.abs(whole.minus[:n] - bare.minus[:n])))
    levels = max(abs(whole.low - bare.low), abs(whole.high - bare.high))

    peak = characterise.cursors(whole)["t_peak"] - whole.delay
    cursors = np.arange(FIRST_CURSOR, characterise.LAST_CURSOR + 1)
    mean = ((bare.plus + bare.minus)[:n] - (whole.plus + whole.minus)[:n]) / 2
    differences = np.interp(peak + cursors * UI, offsets, mean)
    uis = np.arange(lane.FIRST_COMPARED, lane.FIRST_COMPARED + lane.TX_BITS)
    change = superposed(differences, cursors, 2.0 * np.asarray(bits, float) - 1, uis)

    shift = characterise.cursors(bare)["t_peak"] - peak
    return DelayComparison(float(pulse), float(levels), differences, float(np.max(np.abs(change))), float(shift))


def delay_check(corner):
    whole = characterise.frontend_pulses(beside(corner, "whole"))
    bare = characterise.frontend_pulses(beside(corner, "bare"), delay=False)
    found = compare_pulses(whole, bare, measure.prbs7(lane.TX_BITS + 64))

    print(f"channel delay line {whole.delay * 1e12:.1f} ps; without it less with it, at the model's cursor instants (mV):")
    print("  " + "  ".join(f"h{k} {found.differences[k - FIRST_CURSOR] * 1e3:+.4f}" for k in range(FIRST_CURSOR, 6)))
    print(f"pulse_difference_mv = {found.pulse * 1e3:.4f}")
    print(f"level_difference_mv = {found.levels * 1e3:.4f}")
    print(f"cursor_difference_mv = {np.max(np.abs(found.differences)) * 1e3:.4f}")
    print(f"lane_level_difference_mv = {found.lane * 1e3:.4f}")
    print(f"peak_shift_ps = {found.peak * 1e12:.2f}")
    if max(found.pulse, found.levels) > LEVEL_TOLERANCE:
        raise Differs(f"the pulse without the delay line differs by {found.pulse * 1e3:.3f} mV")


# the lane's step

@dataclasses.dataclass
class StepComparison:
    decisions: int              # [compared UI, comparator] decisions that differ
    received: int               # data bits that differ
    margin: float               # V
    halves: float               # V, the largest difference of the eight eye halves

    @property
    def same(self):
        return self.decisions == 0 and self.received == 0 and max(self.margin, self.halves) <= LEVEL_TOLERANCE


def compare_steps(first, second):
    """Every decision and level of two lanes on the same codes and thresholds. The lanes
    must have compared the same UIs."""
    if first.lag != second.lag or not np.array_equal(first.uis, second.uis):
        raise MeasureError(f"the lanes compared different bits (lag {first.lag} and {second.lag})")
    uis = first.uis
    decisions = int(np.count_nonzero(first.decisions.captured[uis] != second.decisions.captured[uis]))
    received = int(np.count_nonzero(first.decisions.received[uis] != second.decisions.received[uis]))
    return StepComparison(decisions, received, abs(first.margin - second.margin),
                          float(np.max(np.abs(first.lane_halves - second.lane_halves))))


def step_check(corner, reference, candidate):
    """The lane's deck at two largest steps, side by side, on one model and one threshold
    search: neither the model's decks nor the bank's searches take the lane's step."""
    model = bench.run_model(corner)
    vth = lane.search(corner, *lane.trained(model))
    shared = characterise.cpu_seconds()

    def run(step):
        return lane.simulate(beside(corner, f"step_{step * 1e12:g}ps".replace(".", "p")), model, step, vth)

    with ThreadPoolExecutor(max_workers=2) as pool:
        lanes = list(pool.map(run, (reference, candidate)))
    found = compare_steps(*lanes)

    print(f"model and threshold search, shared: {shared / 60:.2f} CPU-minutes")
    for name, step, found_lane in zip(("reference", "candidate"), (reference, candidate), lanes):
        statistics, cpu = found_lane.transistor.statistics, found_lane.transistor.cpu
        print(f"{name}: {step * 1e12:g} ps, margin {found_lane.margin * 1e3:.3f} mV, {statistics.points} time points"
              f" ({statistics.rejected} rejected), {statistics.iterations} Newton iterations, {cpu / 60:.2f} CPU-minutes")
        print(f"{name}_step_ps = {step * 1e12:g}")
        print(f"{name}_cpu_s_per_bit = {cpu / lane.TX_BITS:.3f}")
        print(f"{name}_points = {statistics.points}")
        print(f"{name}_iterations = {statistics.iterations}")
    print(f"decision_differences = {found.decisions}")
    print(f"data_differences = {found.received}")
    print(f"margin_difference_mv = {found.margin * 1e3:.4f}")
    print(f"half_difference_mv = {found.halves * 1e3:.4f}")
    if not found.same:
        raise Differs(f"the lane at {candidate * 1e12:g} ps is not the lane at {reference * 1e12:g} ps")


def main(argv):
    command, values = (argv[1], argv[2:]) if len(argv) > 1 else (None, [])
    if command == "delay" and not values:
        delay_check(spicerun.corner_from_env())
    elif command == "step" and len(values) == 2:
        steps = [float(value) for value in values]
        if steps[0] == steps[1] or min(steps) <= 0:
            print(f"two different positive steps are needed, not {steps[0]:g} and {steps[1]:g}", file=sys.stderr)
            return 2
        step_check(spicerun.corner_from_env(), *steps)
    else:
        print("usage: python -m model.deck_checks delay | step REFERENCE CANDIDATE", file=sys.stderr)
        return 2
    print(f"cpu_min = {characterise.cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (Differs, TrainingFailed, MeasureError, ParamsError, RuntimeError, ValueError) as error:
        print(f"deck check failed: {error}", file=sys.stderr)
        print(f"cpu_min = {characterise.cpu_seconds() / 60:.2f}")
        sys.exit(1)
