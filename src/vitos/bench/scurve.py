"""Temporal noise and trip point of a clocked comparator from the S-curve of its decisions."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, special

COMMAND = "python3 -m vitos.bench.scurve"
MIN_CYCLES = 100
MAX_RELATIVE_ERROR = 0.5

INTEGER = re.compile(r"[0-9]+")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
LOG_ROOT_TWO_PI = 0.5 * math.log(2 * math.pi)


class ScurveError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    centre_mv: float
    width_mv: float
    centre_se_mv: float
    width_se_mv: float
    cycles: int


def _weight(z: np.ndarray) -> np.ndarray:
    """phi(z)^2 / (Phi(z) Phi(-z)), the Fisher information about z of one Bernoulli cycle."""
    return np.exp(-z * z - 2 * LOG_ROOT_TWO_PI - special.log_ndtr(z) - special.log_ndtr(-z))


def _covariance(z: np.ndarray, counts: np.ndarray, width: float, sign: int) -> np.ndarray:
    # Expected Fisher information of the Bernoulli model, not the observed one: the sum over cycles of
    # phi(z)^2 / (p (1 - p)) times the products of dz/dcentre = -sign / width and dz/dwidth = -z / width.
    weight = counts * _weight(z)
    information = np.array([
        [weight.sum(), sign * (weight * z).sum()],
        [sign * (weight * z).sum(), (weight * z * z).sum()],
    ]) / width**2
    return np.linalg.inv(information)


def _negative_log_likelihood(parameters: np.ndarray, thresholds: np.ndarray, ones: np.ndarray,
                             sign: int) -> tuple[float, np.ndarray]:
    centre, log_width = parameters
    width = math.exp(log_width)
    z = sign * (thresholds - centre) / width
    log_one, log_zero = special.log_ndtr(z), special.log_ndtr(-z)
    log_density = -0.5 * z * z - LOG_ROOT_TWO_PI
    slope = ones * np.exp(log_density - log_one) - (1 - ones) * np.exp(log_density - log_zero)
    count = len(ones)
    value = -(ones * log_one + (1 - ones) * log_zero).sum() / count
    gradient = np.array([sign * slope.sum() / width, (slope * z).sum()]) / count
    return value, gradient


def _start(thresholds: np.ndarray, ones: np.ndarray, falling: bool) -> tuple[float, float]:
    """Centre and width as the mean and spread of the trip point, from the fraction of ones at each level."""
    levels, inverse = np.unique(thresholds, return_inverse=True)
    fraction = np.bincount(inverse, weights=ones) / np.bincount(inverse)
    above = fraction if falling else 1 - fraction
    low, span = levels[0], levels[-1] - levels[0]

    # trip point taken to lie within the sweep
    mean = integrate.trapezoid(above, levels)
    second = 2 * integrate.trapezoid((levels - low) * above, levels)
    variance = second - mean**2
    centre = low + min(max(mean, 0.0), span)
    width = math.sqrt(variance) if variance > (span / 100) ** 2 else span / 4
    return centre, min(width, span)


def _checked(thresholds_mv, ones, falling: bool) -> tuple[np.ndarray, np.ndarray]:
    """Thresholds and decisions as arrays, refused when no S-curve of the sense asked for can be fitted."""
    thresholds = np.asarray(thresholds_mv, dtype=float)
    decisions = np.asarray(ones, dtype=float)

    # input
    if thresholds.ndim != 1 or decisions.ndim != 1:
        raise ScurveError(f"thresholds of shape {thresholds.shape} and decisions of shape {decisions.shape}: "
                          "each must be one value per cycle")
    if len(thresholds) != len(decisions):
        raise ScurveError(f"{len(thresholds)} thresholds but {len(decisions)} decisions")
    bad = np.flatnonzero(~np.isfinite(thresholds))
    if len(bad):
        raise ScurveError(f"threshold of cycle {bad[0]} is {thresholds[bad[0]]}, not a finite number "
                          f"({len(bad)} such cycles)")
    bad = np.flatnonzero((decisions != 0) & (decisions != 1))
    if len(bad):
        raise ScurveError(f"decision of cycle {bad[0]} is {decisions[bad[0]]}, not 0 or 1 ({len(bad)} such cycles)")
    cycles = len(decisions)
    if cycles < MIN_CYCLES:
        raise ScurveError(f"{cycles} cycles, fewer than the {MIN_CYCLES} a fit needs")
    low, high = thresholds.min(), thresholds.max()

    # transition and sense
    count = int(decisions.sum())
    if count in (0, cycles):
        raise ScurveError(f"all {cycles} decisions are {int(decisions[0])} from {low:.4g} to {high:.4g} mV: "
                          "no transition")
    # The sign of this difference is the sign of the slope of an unconstrained probit fit, because its
    # log-likelihood is concave; a curve of the other sense has no finite width in the sense asked for.
    at_one, at_zero = thresholds[decisions == 1], thresholds[decisions == 0]
    asked = "falling" if falling else "rising"
    if at_one.mean() == at_zero.mean():
        raise ScurveError(f"the ones and zeros both average {at_one.mean():.4g} mV: the curve neither falls nor "
                          f"rises, and a {asked} one was asked for")
    if (at_one.mean() < at_zero.mean()) != falling:
        found = "falls" if at_one.mean() < at_zero.mean() else "rises"
        raise ScurveError(f"the curve {found} with threshold (ones average {at_one.mean():.4g} mV, zeros "
                          f"{at_zero.mean():.4g} mV), and a {asked} one was asked for")
    below, above = ("one", "zero") if falling else ("zero", "one")
    lower, upper = (at_one, at_zero) if falling else (at_zero, at_one)
    if lower.max() <= upper.min():
        raise ScurveError(f"every {below} lies at or below every {above} ({below}s up to {lower.max():.4g} mV, "
                          f"{above}s from {upper.min():.4g} mV): the curve is steeper than the threshold steps "
                          "resolve")

    return thresholds, decisions


def fit(thresholds_mv, ones, falling: bool = True) -> Fit:
    """Maximum-likelihood centre and width of P(one | v) = Phi((centre - v) / width), or its rising mirror."""
    thresholds, decisions = _checked(thresholds_mv, ones, falling)
    cycles = len(decisions)
    low, high = thresholds.min(), thresholds.max()
    span = high - low

    # likelihood
    sign = -1 if falling else 1
    centre, width = _start(thresholds, decisions, falling)
    result = optimize.minimize(_negative_log_likelihood, [centre, math.log(width)], jac=True, method="BFGS",
                               args=(thresholds, decisions, sign))
    if not result.success:
        raise ScurveError(f"the likelihood fit did not converge in {result.nit} iterations from centre "
                          f"{centre:.4g} mV, width {width:.4g} mV: {result.message}")
    centre, width = float(result.x[0]), math.exp(result.x[1])

    # limits of the result
    if width > span / 2:
        raise ScurveError(f"fitted width {width:.4g} mV exceeds half the swept span of {span:.4g} mV: "
                          "the curve is too flat to fit")
    if not low <= centre <= high:
        raise ScurveError(f"fitted centre {centre:.4g} mV lies outside the swept range {low:.4g} to {high:.4g} mV")
    covariance = _covariance(sign * (thresholds - centre) / width, np.ones(cycles), width, sign)
    centre_se, width_se = math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])
    if width_se > MAX_RELATIVE_ERROR * width:
        raise ScurveError(f"fitted width {width:.4g} +/- {width_se:.4g} mV: relative error "
                          f"{width_se / width:.3g} exceeds {MAX_RELATIVE_ERROR}")
    return Fit(centre, width, centre_se, width_se, cycles)


@dataclass(frozen=True)
class DriftFit:
    centre_mv: float          # at the middle of the run
    width_mv: float
    drift_mv: float           # change of the centre from the first cycle to the last
    centre_se_mv: float
    width_se_mv: float
    drift_se_mv: float
    cycles: int


def _drift_likelihood(parameters: np.ndarray, thresholds: np.ndarray, ones: np.ndarray, run: np.ndarray,
                      sign: int) -> float:
    centre, drift, log_width = parameters
    z = sign * (thresholds - centre - drift * run) / math.exp(log_width)
    return -(ones * special.log_ndtr(z) + (1 - ones) * special.log_ndtr(-z)).sum() / len(ones)


def fit_with_drift(thresholds_mv, ones, falling: bool = True) -> DriftFit:
    """The fit of fit() with a centre that moves linearly over the run, as a floating node that leaks at a
    steady current moves it; the thresholds must be interleaved in time, as sweep() orders them."""
    thresholds, decisions = _checked(thresholds_mv, ones, falling)
    cycles = len(decisions)
    low, high = thresholds.min(), thresholds.max()
    span = high - low
    run = np.linspace(-0.5, 0.5, cycles)

    # likelihood, from the fit without drift where it converges
    sign = -1 if falling else 1
    centre, width = _start(thresholds, decisions, falling)
    result = optimize.minimize(_drift_likelihood, [centre, 0.0, math.log(width)], method="Nelder-Mead",
                               args=(thresholds, decisions, run, sign),
                               options={"xatol": 1e-6, "fatol": 1e-10, "maxiter": 4000})
    if not result.success:
        raise ScurveError(f"the likelihood fit with drift did not converge in {result.nit} iterations from "
                          f"centre {centre:.4g} mV, width {width:.4g} mV: {result.message}")
    centre, drift, width = float(result.x[0]), float(result.x[1]), math.exp(result.x[2])

    # limits of the result
    if width > span / 2:
        raise ScurveError(f"fitted width {width:.4g} mV exceeds half the swept span of {span:.4g} mV: "
                          "the curve is too flat to fit")
    for end, value in (("first", centre - drift / 2), ("last", centre + drift / 2)):
        if not low <= value <= high:
            raise ScurveError(f"fitted centre {value:.4g} mV at the {end} cycle lies outside the swept range "
                              f"{low:.4g} to {high:.4g} mV")

    # expected Fisher information over centre, drift and width
    z = sign * (thresholds - centre - drift * run) / width
    slopes = np.stack([-sign * np.ones(cycles), -sign * run, -z]) / width
    information = (slopes * _weight(z)) @ slopes.T
    covariance = np.linalg.inv(information)
    centre_se, drift_se, width_se = np.sqrt(np.diag(covariance))
    if width_se > MAX_RELATIVE_ERROR * width:
        raise ScurveError(f"fitted width {width:.4g} +/- {width_se:.4g} mV: relative error "
                          f"{width_se / width:.3g} exceeds {MAX_RELATIVE_ERROR}")
    return DriftFit(centre, width, drift, float(centre_se), float(width_se), float(drift_se), cycles)


def relative_width_error(cycles: int, span_widths: float, levels: int = 16) -> float:
    """Expected relative standard error of the width, the thresholds even from -span_widths to +span_widths
    widths about the centre and the cycles shared equally between them."""
    if cycles <= 0 or span_widths <= 0 or levels < 2:
        raise ValueError(f"{cycles} cycles over {levels} levels spanning +/- {span_widths} widths: "
                         "cycles and span must be positive and levels at least 2")
    z = np.linspace(-span_widths, span_widths, levels)
    covariance = _covariance(z, np.full(levels, cycles / levels), 1.0, -1)
    return math.sqrt(covariance[1, 1])


def cycles_for(relative_error: float, span_widths: float, levels: int = 16) -> int:
    """Fewest cycles, a whole number of blocks of levels, whose expected relative width error is relative_error."""
    if relative_error <= 0:
        raise ValueError(f"a relative error of {relative_error} cannot be reached")

    # first guess from 1 / sqrt(cycles)
    blocks = max(1, math.ceil((relative_width_error(levels, span_widths, levels) / relative_error) ** 2))
    while relative_width_error(blocks * levels, span_widths, levels) > relative_error:
        blocks += 1
    while blocks > 1 and relative_width_error((blocks - 1) * levels, span_widths, levels) <= relative_error:
        blocks -= 1
    return blocks * levels


def sweep(cycles: int, levels: int) -> list[int]:
    """Level index of each cycle: every block of levels cycles visits each level once, in bit-reversed order
    with indices past the last level dropped, forward and backward in turn."""
    if levels < 3:
        raise ValueError(f"{levels} levels: a sweep needs at least 3 to interleave")
    if cycles <= 0 or cycles % levels:
        raise ValueError(f"{cycles} cycles is not a whole, positive number of blocks of {levels} levels")
    bits = (levels - 1).bit_length()
    order = sorted(range(levels), key=lambda level: int(f"{level:0{bits}b}"[::-1], 2))
    out = []
    for block in range(cycles // levels):
        out += order if block % 2 == 0 else order[::-1]
    return out


def worst(fits: dict[str, Fit]) -> tuple[str, Fit]:
    """The entry of largest width; of equal widths, the first."""
    if not fits:
        raise ScurveError("no fits to choose the worst temporal noise from")
    name = max(fits, key=lambda name: fits[name].width_mv)
    return name, fits[name]


def read_decisions(path) -> tuple[np.ndarray, np.ndarray]:
    """Thresholds in mV and decisions of the cycles in a file of lines CYCLE THRESHOLD_MV DECISION."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ScurveError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None

    thresholds, decisions = [], []
    number = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"

        # The deck's echo writes a '*' header before cycle 0, so that line is passed over; a '*' line after
        # the first cycle is refused like any other stray text.
        if fields[0].startswith("*"):
            if decisions:
                raise ScurveError(f"{where}: a '*' comment after cycle {len(decisions) - 1}, where only "
                                  "cycle lines belong")
            continue

        if len(fields) != 3:
            raise ScurveError(f"{where}: {len(fields)} fields, where CYCLE THRESHOLD_MV DECISION are 3")
        index, threshold, decision = fields
        if not INTEGER.fullmatch(index):
            raise ScurveError(f"{where}: cycle index {index!r} is not a whole number")
        if not NUMBER.fullmatch(threshold):
            raise ScurveError(f"{where}: threshold {threshold!r} is not a number")
        if not INTEGER.fullmatch(decision):
            raise ScurveError(f"{where}: decision {decision!r} is not a whole number")
        if decision not in ("0", "1"):
            raise ScurveError(f"{where}: decision {decision} is not 0 or 1")
        if int(index) != len(decisions):
            raise ScurveError(f"{where}: cycle {int(index)} where cycle {len(decisions)} comes next")
        thresholds.append(float(threshold))
        decisions.append(int(decision))

    if not decisions:
        raise ScurveError(f"{path}:{number + 1}: end of file before cycle 0")
    return np.array(thresholds), np.array(decisions)


def report(result: "Fit | DriftFit") -> list[str]:
    """The fit as the figure lines a bench prints, cycles last."""
    return [f"tn_mv = {result.width_mv:.4f}", f"centre_mv = {result.centre_mv:.4f}",
            f"tn_se_mv = {result.width_se_mv:.4f}", f"centre_se_mv = {result.centre_se_mv:.4f}",
            f"cycles = {result.cycles}"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="temporal noise and trip point from the "
                                     "decisions an S-curve deck wrote")
    parser.add_argument("file", type=Path, help="lines CYCLE THRESHOLD_MV DECISION, one per cycle")
    parser.add_argument("--rising", action="store_true",
                        help="the comparator decides one above its trip point (default: below it)")
    args = parser.parse_args(argv)
    try:
        result = fit(*read_decisions(args.file), falling=not args.rising)
    except ScurveError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(*report(result), sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
