"""The model at one corner, and the lane after it: `python -m model.bench model|lane`."""

import dataclasses
import sys

import numpy as np

from . import blocks, characterise, codes, spicerun, stateye, training
from .blocks import NSLICE, NWAY
from .characterise import cpu_seconds
from .codes import CodeError
from .measure import MeasureError
from .params import ModelParams, ParamsError


@dataclasses.dataclass
class ModelResult:
    corner: str
    params: ModelParams
    training: object            # training.TrainResult
    cursors: dict               # of the mean pulse response at its peak, V
    t_peak: float               # main cursor after the bit leaves the transmitter, s
    aperture: float             # sampling instant after the bench clock's 50 % crossing, s
    comparator: characterise.Comparator
    ctle_noise: float           # V rms at the bank
    thresholds: np.ndarray      # at the trained codes, V
    ideal: stateye.IdealCodes
    eye: stateye.Eye
    exact_height: float         # eye height at stateye.TARGET with every threshold on its target, V
    cpu: dict                   # seconds by step


class TrainingFailed(RuntimeError):
    """The logic ended its training on the model in FAIL."""


class Steps:
    """CPU seconds of each step, this process and its children."""

    def __init__(self):
        self.seconds = {}
        self.mark = cpu_seconds()

    def done(self, name):
        now = cpu_seconds()
        self.seconds[name] = now - self.mark
        self.mark = now


def run_model(corner):
    """Block simulations, the logic trained on the model, and the statistical eye."""
    steps = Steps()
    pulses = characterise.frontend_pulses(corner)
    steps.done("pulses")
    ctle_noise = characterise.frontend_noise(corner)
    steps.done("noise")
    found = characterise.comparator(corner)
    steps.done("comparator")
    params = characterise.model_params(corner, pulses, found, ctle_noise)
    params.to_json(corner.folder / "params.json")
    cursors = characterise.cursors(pulses)

    trained = training.train(params, corner.folder)
    steps.done("training")
    if trained.state != "TRAINED":
        raise TrainingFailed(f"training ended in {trained.state}: {trained.cause} (index {trained.index})")

    fields = codes.check(trained.codes)
    eye = stateye.statistical_eye(params, fields)
    ideal = stateye.ideal_codes(params)
    exact = stateye.eye_height(params, ideal.targets)
    steps.done("eye")
    return ModelResult(corner.name, params, trained, cursors, cursors["t_peak"], found.aperture, found, ctle_noise,
                       stateye.thresholds(params, fields), ideal, eye, exact, steps.seconds)


def report(corner, result):
    params, found, eye, cursors = result.params, result.comparator, result.eye, result.cursors
    trained, zero = codes.check(result.training.codes), codes.check(result.training.zero)
    print(f"model at corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C")
    print("front end, mean of the full-swing pulse responses at the bank (mV):")
    print("  " + "  ".join(f"h{k} {cursors[f'h{k}'] * 1e3:.2f}" for k in range(-1, 6))
          + f"  mid {cursors['mid'] * 1e3:.2f}  level {cursors['level'] * 1e3:.2f}  peak {cursors['t_peak'] * 1e12:.1f} ps")
    print(f"  h0 of the lone 1 / lone 0: {cursors['h0_pos'] * 1e3:.2f} / {cursors['h0_neg'] * 1e3:.2f}")
    print(f"  noise at the bank {result.ctle_noise * 1e3:.2f} mV rms, at a decision {params.noise_rms * 1e3:.2f} mV rms")
    print("comparator and reference (one design, no mismatch):")
    print(f"  threshold at code +0 {found.vth0 * 1e3:.3f} mV; per volt of delvtrand on inp {found.sensitivity[0]:+.3f},"
          f" on inn {found.sensitivity[1]:+.3f}")
    print(f"  step per code {found.lsb_pos * 1e3:.4f} mV up to +{characterise.CODE_STEP},"
          f" {found.lsb_neg * 1e3:.4f} mV down to -{characterise.CODE_STEP}; {params.zero_step:g} LSB from -0 to +0")
    print(f"  sampling instant {found.aperture * 1e12:.2f} ps; t_d rising {found.t_d_rise * 1e12:.1f} ps,"
          f" falling {found.t_d_fall * 1e12:.1f} ps")
    print(f"training: {result.training.state}, {result.training.training_us:.3f} us")
    print("  slice  offset_mV  zero ideal  code ideal  threshold_mV  target_mV")
    for i in range(NSLICE):
        zeros = f"{codes.text(zero[i]):>4} {codes.text(result.ideal.zero[i]):>4}"
        pair = f"{codes.text(trained[i]):>4} {codes.text(result.ideal.codes[i]):>4}"
        print(f"  {blocks.slice_name(i)}  {params.offsets[i] * 1e3:+8.2f}  {zeros}  {pair}"
              f"  {result.thresholds[i] * 1e3:+8.2f}  {result.ideal.targets[i] * 1e3:+8.2f}")
    print(f"statistical eye at {stateye.TARGET:.0e}: noise {params.noise_rms * 1e3:.2f} mV rms,"
          f" jitter {stateye.JITTER * 1e12:.1f} ps rms, way 1 late by {characterise.SKEW * 1e12:.0f} ps")
    for w in range(NWAY):
        print(f"  way {w}: opening {eye.opening[w] * 1e12:.2f} ps, worst 1 {eye.halves[w, 0] * 1e3:+.2f} mV,"
              f" worst 0 {eye.halves[w, 1] * 1e3:+.2f} mV")
    print(f"  eye height (smallest half) {eye.height * 1e3:.2f} mV with the trained codes,"
          f" {result.exact_height * 1e3:.2f} mV with every threshold on its target")
    print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in result.cpu.items()))


def figures(result):
    params, found, eye, cursors = result.params, result.comparator, result.eye, result.cursors
    trained = codes.check(result.training.codes)
    print(f"h_open_ui = {eye.h_open_ui:.4f}")
    print(f"training_us = {result.training.training_us:.3f}")
    for w in range(NWAY):
        print(f"eye_w{w}_one_mv = {eye.halves[w, 0] * 1e3:.2f}")
        print(f"eye_w{w}_zero_mv = {eye.halves[w, 1] * 1e3:.2f}")
    for k in (0, 1, 2):
        print(f"h{k}_mv = {cursors[f'h{k}'] * 1e3:.2f}")
    print(f"lsb_mv = {found.lsb * 1e3:.4f}")
    print(f"noise_mv = {params.noise_rms * 1e3:.3f}")
    print(f"ctle_noise_mv = {result.ctle_noise * 1e3:.3f}")
    print(f"aperture_ps = {found.aperture * 1e12:.2f}")
    print(f"t_d_ps = {found.t_d * 1e12:.1f}")
    print("trained codes: " + "  ".join(f"{blocks.slice_name(i)} {codes.text(trained[i])}" for i in range(NSLICE)))
    print(f"code_error_max = {int(np.max(np.abs(codes.level(trained) - codes.level(result.ideal.codes))))}")
    print(f"eye_height_trained_mv = {eye.height * 1e3:.2f}")
    print(f"eye_height_exact_mv = {result.exact_height * 1e3:.2f}")
    if result.exact_height > 0:
        print(f"eye_height_ratio_pct = {height_ratio_pct(eye.height, result.exact_height):.1f}")
    else:
        # the rows on the eye fail on their own figures; the ratio has no meaning here
        print("eye height ratio: none, the eye with exact thresholds is closed")


def height_ratio_pct(trained, exact):
    """The trained eye's height in percent of the exact one's, which must be open."""
    if not exact > 0:
        raise MeasureError(f"the eye with exact thresholds is closed ({exact * 1e3:.2f} mV): no ratio to it")
    return 100 * trained / exact


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "lane"):
        print("usage: python -m model.bench model|lane", file=sys.stderr)
        return 2
    corner = spicerun.corner_from_env()
    result = run_model(corner)
    report(corner, result)
    figures(result)
    if argv[1] == "lane":
        from . import lane
        lane.run_lane(corner, result)
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrainingFailed as error:
        print(f"model bench: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        sys.exit(1)
    except (MeasureError, ParamsError, CodeError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
