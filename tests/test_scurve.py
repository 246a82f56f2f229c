"""The S-curve fit of temporal noise and trip point, its refusals, and the decisions file it reads."""

import re

import numpy as np
import pytest

from vitos.bench import scurve

WIDTH = 0.5
CENTRE = 2.0
SPAN = 2.5
LEVELS = 16
CYCLES = 400
REPEATS = 300
HEADER = "* cycle threshold_mv decision"


def curve(seed: int, cycles: int = CYCLES, width: float = WIDTH, centre: float = CENTRE, levels: int = LEVELS,
          low: float = CENTRE - SPAN * WIDTH, high: float = CENTRE + SPAN * WIDTH,
          rising: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """Thresholds and decisions of a comparator whose trip point has Gaussian noise, over an even sweep."""
    rng = np.random.default_rng(seed)
    grid = np.linspace(low, high, levels)
    blocks = -(-cycles // levels)
    thresholds = grid[scurve.sweep(blocks * levels, levels)[:cycles]]
    trip = centre + width * rng.standard_normal(cycles)
    ones = thresholds > trip if rising else thresholds < trip
    return thresholds, ones.astype(int)


def refused(thresholds, ones, pattern: str, falling: bool = True) -> str:
    with pytest.raises(scurve.ScurveError, match=pattern) as caught:
        scurve.fit(thresholds, ones, falling=falling)
    message = str(caught.value)
    assert "\n" not in message
    return message


def write(path, thresholds, ones, header: bool = True):
    lines = [HEADER] if header else []
    lines += [f"{index} {threshold:.6g} {one}" for index, (threshold, one) in enumerate(zip(thresholds, ones))]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def repeated():
    return [scurve.fit(*curve(seed)) for seed in range(REPEATS)]


# fit on synthetic curves

def test_fit_recovers_width_and_centre():
    for seed in range(10):
        result = scurve.fit(*curve(seed))
        assert result.cycles == CYCLES
        assert abs(result.width_mv - WIDTH) < 3 * result.width_se_mv
        assert abs(result.centre_mv - CENTRE) < 3 * result.centre_se_mv


def test_rising_curve_fits_when_asked_for():
    result = scurve.fit(*curve(1, rising=True), falling=False)
    assert abs(result.width_mv - WIDTH) < 3 * result.width_se_mv
    assert abs(result.centre_mv - CENTRE) < 3 * result.centre_se_mv


def test_standard_errors_match_spread_of_repeated_fits(repeated):
    widths = np.array([result.width_mv for result in repeated])
    centres = np.array([result.centre_mv for result in repeated])
    width_se = np.mean([result.width_se_mv for result in repeated])
    centre_se = np.mean([result.centre_se_mv for result in repeated])
    assert widths.std(ddof=1) == pytest.approx(width_se, rel=0.25)
    assert centres.std(ddof=1) == pytest.approx(centre_se, rel=0.25)


def test_expected_width_error_matches_repeated_fits(repeated):
    spread = np.std([result.width_mv for result in repeated], ddof=1) / WIDTH
    assert scurve.relative_width_error(CYCLES, SPAN, LEVELS) == pytest.approx(spread, rel=0.20)


# refusals of the input

def test_lengths_must_agree():
    thresholds, ones = curve(0)
    refused(thresholds, ones[:-1], "400 thresholds but 399 decisions")


def test_thresholds_must_be_finite():
    thresholds, ones = curve(0)
    thresholds[7] = np.nan
    refused(thresholds, ones, "cycle 7 is nan, not a finite number")


def test_decisions_must_be_zero_or_one():
    thresholds, ones = curve(0)
    ones[3] = 2
    refused(thresholds, ones, "cycle 3 is 2.0, not 0 or 1")


def test_minimum_cycle_count():
    thresholds, ones = curve(0, cycles=scurve.MIN_CYCLES, levels=10)
    result = scurve.fit(thresholds, ones)
    assert result.cycles == scurve.MIN_CYCLES
    assert abs(result.width_mv - WIDTH) < 3 * result.width_se_mv
    refused(thresholds[:-1], ones[:-1], "99 cycles, fewer than the 100")


def test_no_transition():
    thresholds, _ = curve(0)
    refused(thresholds, np.ones(CYCLES), "all 400 decisions are 1 .*no transition")
    refused(thresholds, np.zeros(CYCLES), "all 400 decisions are 0 .*no transition")


# refusals of the curve's shape

def test_perfectly_separated():
    thresholds, _ = curve(0)
    refused(thresholds, (thresholds < CENTRE).astype(int), "every one lies at or below every zero .*steeper")
    refused(thresholds, (thresholds > CENTRE).astype(int), "every zero lies at or below every one .*steeper",
            falling=False)


def test_separated_but_for_one_level():
    thresholds, _ = curve(0)
    ones = (thresholds < CENTRE).astype(int)
    shared = np.flatnonzero(thresholds == thresholds[thresholds > CENTRE].min())
    ones[shared[: len(shared) // 2]] = 1
    refused(thresholds, ones, "steeper than the threshold steps resolve")


def test_wrong_sense():
    refused(*curve(2, rising=True), "the curve rises .* a falling one was asked for")
    refused(*curve(2), "the curve falls .* a rising one was asked for", falling=False)


def test_neither_sense():
    thresholds = np.tile([1.0, 2.0, 3.0, 2.0], 25)
    ones = (thresholds != 2.0).astype(int)
    refused(thresholds, ones, "neither falls nor rises")


def test_too_flat():
    limit = SPAN * WIDTH
    inside = scurve.fit(*curve(3, cycles=8000, width=1.15))
    assert 0.85 * limit < inside.width_mv < limit
    refused(*curve(3, cycles=8000, width=1.4), "exceeds half the swept span of 2.5 mV: the curve is too flat")


def test_centre_outside_the_sweep():
    high = CENTRE + SPAN * WIDTH
    low = CENTRE - SPAN * WIDTH
    inside = scurve.fit(*curve(0, cycles=1600, centre=high - 0.15))
    assert high - 0.3 < inside.centre_mv < high
    refused(*curve(0, cycles=1600, centre=high + 0.15), "lies outside the swept range 0.75 to 3.25 mV")
    refused(*curve(1, cycles=1600, centre=low - 0.15), "lies outside the swept range 0.75 to 3.25 mV")


def test_relative_width_error_limit():
    # A steep curve over 50 fine levels, two cycles each, leaves only a few mixed cycles to set the width.
    inside = scurve.fit(*curve(5, cycles=100, width=0.06, levels=50))
    assert 0.9 * scurve.MAX_RELATIVE_ERROR < inside.width_se_mv / inside.width_mv < scurve.MAX_RELATIVE_ERROR
    refused(*curve(0, cycles=100, width=0.06, levels=50), r"relative error 0\.50\d exceeds 0\.5")


def test_optimiser_that_does_not_converge(monkeypatch):
    def stalled(function, start, **options):
        return scurve.optimize.OptimizeResult(x=np.asarray(start), success=False, nit=200,
                                              message="Maximum number of iterations has been exceeded.")

    monkeypatch.setattr(scurve.optimize, "minimize", stalled)
    refused(*curve(0), "did not converge in 200 iterations .*Maximum number of iterations")


# worst of several fits

def test_worst_takes_the_widest_in_either_order():
    narrow = scurve.Fit(2.0, 0.4, 0.05, 0.04, 400)
    wide = scurve.Fit(1.9, 0.6, 0.06, 0.05, 400)
    assert scurve.worst({"narrow": narrow, "wide": wide}) == ("wide", wide)
    assert scurve.worst({"wide": wide, "narrow": narrow}) == ("wide", wide)


def test_worst_of_equal_widths_is_the_first():
    first = scurve.Fit(2.0, 0.5, 0.05, 0.04, 400)
    second = scurve.Fit(2.1, 0.5, 0.05, 0.04, 400)
    assert scurve.worst({"first": first, "second": second})[0] == "first"


def test_worst_of_nothing():
    with pytest.raises(scurve.ScurveError, match="no fits"):
        scurve.worst({})


# decisions file

def test_read_good_file(tmp_path):
    thresholds, ones = curve(0)
    path = write(tmp_path / "decisions.txt", thresholds, ones)
    with path.open("a") as handle:
        handle.write("\n\n")
    read_thresholds, read_ones = scurve.read_decisions(path)
    np.testing.assert_allclose(read_thresholds, thresholds, atol=1e-5)
    np.testing.assert_array_equal(read_ones, ones)


def test_read_without_header_and_with_blank_lines(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("0 1.5 1\n\n1 2.5 0\n   \n2 -0.25e1 1\n")
    thresholds, ones = scurve.read_decisions(path)
    np.testing.assert_array_equal(thresholds, [1.5, 2.5, -2.5])
    np.testing.assert_array_equal(ones, [1, 0, 1])


def test_read_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(scurve.ScurveError, match=re.escape(f"{path}: cannot be read (No such file")):
        scurve.read_decisions(path)


@pytest.mark.parametrize("text, line, pattern", [
    ("", 1, "end of file before cycle 0"),
    (f"{HEADER}\n\n", 3, "end of file before cycle 0"),
    ("0 1.5 1\n1 2.x5 0\n", 2, "threshold '2.x5' is not a number"),
    ("0 1.5 1\n1 nan 0\n", 2, "threshold 'nan' is not a number"),
    ("0 1.5 1\n1 2.5\n", 2, "2 fields, where CYCLE THRESHOLD_MV DECISION are 3"),
    ("0 1.5 1\n1 2.5 0 7\n", 2, "4 fields"),
    (f"{HEADER}\n0 1.5 1\n1 2.5 2\n", 3, "decision 2 is not 0 or 1"),
    ("0 1.5 1\n1 2.5 1.0\n", 2, "decision '1.0' is not a whole number"),
    ("0 1.5 1\n1 2.5 0\n3 3.5 0\n", 3, "cycle 3 where cycle 2 comes next"),
    ("0 1.5 1\n1 2.5 0\n1 3.5 0\n", 3, "cycle 1 where cycle 2 comes next"),
    ("1 1.5 1\n", 1, "cycle 1 where cycle 0 comes next"),
    ("0 1.5 1\nx 2.5 0\n", 2, "cycle index 'x' is not a whole number"),
    ("0 1.5 1\n* note\n1 2.5 0\n", 2, "a '\\*' comment after cycle 0"),
])
def test_read_refuses_naming_file_and_line(tmp_path, text, line, pattern):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    with pytest.raises(scurve.ScurveError, match=re.escape(f"{path}:{line}: ")) as caught:
        scurve.read_decisions(path)
    assert re.search(pattern, str(caught.value))


# expected error and sweep

def test_cycles_for_is_the_fewest_blocks_that_reach_the_target():
    for target in (0.05, 0.1, 0.2):
        cycles = scurve.cycles_for(target, SPAN, LEVELS)
        assert cycles % LEVELS == 0
        assert scurve.relative_width_error(cycles, SPAN, LEVELS) <= target
        assert scurve.relative_width_error(cycles - LEVELS, SPAN, LEVELS) > target
    assert scurve.cycles_for(10.0, SPAN, LEVELS) == LEVELS


def test_relative_width_error_falls_as_root_of_cycles():
    assert scurve.relative_width_error(1600, SPAN) == pytest.approx(scurve.relative_width_error(400, SPAN) / 2)


@pytest.mark.parametrize("levels", [3, 6, 10, 16])
def test_sweep_uses_every_level_equally_and_out_of_order(levels):
    blocks = 4
    order = scurve.sweep(blocks * levels, levels)
    assert np.bincount(order).tolist() == [blocks] * levels
    for block in range(blocks):
        within = order[block * levels:(block + 1) * levels]
        assert within != sorted(within) and within != sorted(within, reverse=True)
    assert order[levels:2 * levels] == order[:levels][::-1]
    assert scurve.sweep(blocks * levels, levels) == order


def test_sweep_refuses_a_partial_block():
    with pytest.raises(ValueError, match="100 cycles"):
        scurve.sweep(100, 16)
    with pytest.raises(ValueError, match="at least 3"):
        scurve.sweep(4, 2)


# command

def test_main_prints_the_five_lines(tmp_path, capsys):
    path = write(tmp_path / "decisions.txt", *curve(0))
    assert scurve.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["tn_mv", "centre_mv", "tn_se_mv", "centre_se_mv", "cycles"]
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d{4}", line) for line in lines[:4])
    assert lines[4] == f"cycles = {CYCLES}"
    result = scurve.fit(*scurve.read_decisions(path))
    assert lines[0] == f"tn_mv = {result.width_mv:.4f}"


def test_main_rising(tmp_path, capsys):
    path = write(tmp_path / "decisions.txt", *curve(0, rising=True))
    assert scurve.main([str(path), "--rising"]) == 0
    assert scurve.main([str(path)]) == 1
    assert "the curve rises" in capsys.readouterr().err


def test_main_refuses_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "decisions.txt"
    path.write_text("0 1.5 1\n1 2.x5 0\n")
    assert scurve.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{path}:2: threshold '2.x5' is not a number" in captured.err


# fit with a drifting centre

def drifting(seed: int, drift: float, cycles: int = CYCLES) -> tuple[np.ndarray, np.ndarray]:
    """Thresholds and decisions whose trip point moves by drift mV from the first cycle to the last."""
    rng = np.random.default_rng(seed)
    grid = np.linspace(CENTRE - SPAN * WIDTH, CENTRE + SPAN * WIDTH, LEVELS)
    thresholds = grid[scurve.sweep(cycles, LEVELS)]
    trip = CENTRE + drift * np.linspace(-0.5, 0.5, cycles) + WIDTH * rng.standard_normal(cycles)
    return thresholds, (thresholds < trip).astype(int)


def test_drift_fit_recovers_width_where_the_plain_fit_widens():
    for seed in range(5):
        result = scurve.fit_with_drift(*drifting(seed, 2.0))
        assert abs(result.width_mv - WIDTH) < 3 * result.width_se_mv
        assert abs(result.drift_mv - 2.0) < 3 * result.drift_se_mv
        assert abs(result.centre_mv - CENTRE) < 3 * result.centre_se_mv
        assert scurve.fit(*drifting(seed, 2.0)).width_mv > 1.3 * WIDTH


def test_drift_fit_finds_no_drift_in_a_steady_curve():
    for seed in range(5):
        result = scurve.fit_with_drift(*curve(seed))
        assert abs(result.drift_mv) < 3 * result.drift_se_mv
        plain = scurve.fit(*curve(seed))
        assert result.width_mv == pytest.approx(plain.width_mv, rel=0.1)


def test_drift_fit_errors_match_spread_of_repeated_fits():
    fits = [scurve.fit_with_drift(*drifting(seed, 1.0)) for seed in range(150)]
    widths = np.array([result.width_mv for result in fits])
    drifts = np.array([result.drift_mv for result in fits])
    assert widths.std() == pytest.approx(np.mean([result.width_se_mv for result in fits]), rel=0.25)
    assert drifts.std() == pytest.approx(np.mean([result.drift_se_mv for result in fits]), rel=0.25)


def test_drift_fit_refuses_a_centre_that_leaves_the_sweep():
    for drift in (6.0, -6.0):
        with pytest.raises(scurve.ScurveError, match="at the first cycle lies outside the swept range"):
            scurve.fit_with_drift(*drifting(1, drift))


def test_drift_fit_keeps_the_plain_refusals():
    thresholds, ones = curve(3, cycles=99)
    with pytest.raises(scurve.ScurveError, match="fewer than the 100"):
        scurve.fit_with_drift(thresholds, ones)
    thresholds, ones = curve(3)
    with pytest.raises(scurve.ScurveError, match="rises"):
        scurve.fit_with_drift(thresholds, 1 - ones)
