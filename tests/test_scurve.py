"""S-curve fit"""

import math

import numpy as np
import pytest

from gerstrip.scurve import SCurveError, fit

CHARGES = np.round(np.arange(0.0, 2.41, 0.1), 10)
MANY = 1_000_000


def erf_counts(x, midpoint, width, injections=MANY, falling=False, pedestal=0.0):
    sign = -1 if falling else 1
    probability = [0.5 * (1 + math.erf(sign * (value - midpoint) / (width * math.sqrt(2)))) for value in x]
    return np.rint((pedestal + (1 - pedestal) * np.array(probability)) * injections)


@pytest.mark.parametrize("midpoint, width", [(1.0, 0.2), (0.6, 0.35), (1.7, 0.1)])
def test_exact_erf_fits_to_its_midpoint_and_width(midpoint, width):
    result = fit(CHARGES, erf_counts(CHARGES, midpoint, width), MANY)
    print(f"midpoint {result.midpoint:.5f} fC, width {result.width:.5f} fC")
    assert result.midpoint == pytest.approx(midpoint, rel=0.01)
    assert result.width == pytest.approx(width, rel=0.01)
    assert not result.falling
    assert result.over_points == 0 and result.excess_pulses == 0


def test_threshold_scan_falls_and_fits():
    thresholds = np.linspace(0.4, 1.8, 15)
    counts = erf_counts(thresholds, 1.1, 0.15, falling=True)
    result = fit(thresholds, counts, MANY, falling=True)
    assert result.midpoint == pytest.approx(1.1, rel=0.01)
    assert result.width == pytest.approx(0.15, rel=0.01)
    assert result.probability(1.1 + 0.15) == pytest.approx(0.1587, abs=1e-3)


def test_probability_rises_through_the_midpoint():
    result = fit(CHARGES, erf_counts(CHARGES, 1.0, 0.2), MANY)
    assert result.probability(1.0) == pytest.approx(0.5, abs=1e-3)
    assert result.probability(1.2) == pytest.approx(0.8413, abs=1e-3)
    assert result.probability(0.8) == pytest.approx(0.1587, abs=1e-3)


def test_falling_charge_scan_fails():
    counts = erf_counts(CHARGES, 1.0, 0.2, falling=True)
    with pytest.raises(SCurveError, match="falls"):
        fit(CHARGES, counts, MANY)
    with pytest.raises(SCurveError, match="rises"):
        fit(CHARGES, erf_counts(CHARGES, 1.0, 0.2), MANY, falling=True)


def test_point_order_does_not_matter():
    counts = erf_counts(CHARGES, 1.0, 0.2, injections=100)
    forward = fit(CHARGES, counts, 100)
    backward = fit(CHARGES[::-1], counts[::-1], 100)
    assert backward.midpoint == pytest.approx(forward.midpoint, abs=1e-9)
    assert backward.width == pytest.approx(forward.width, abs=1e-9)


def test_injections_per_point():
    injections = np.where(CHARGES < 1.0, 400, 100)
    counts = np.rint(erf_counts(CHARGES, 1.0, 0.2) / MANY * injections)
    result = fit(CHARGES, counts, injections)
    assert result.midpoint == pytest.approx(1.0, rel=0.01)
    assert result.width == pytest.approx(0.2, rel=0.03)
    assert result.injections == int(np.sum(injections))


def test_pedestal_is_taken_off_the_curve():
    counts = erf_counts(CHARGES, 1.0, 0.2, pedestal=0.3)
    result = fit(CHARGES, counts, MANY, pedestal=0.3)
    assert result.midpoint == pytest.approx(1.0, rel=0.01)
    assert result.width == pytest.approx(0.2, rel=0.01)
    assert result.probability(0.0) == pytest.approx(0.3, abs=1e-3)

    # Without it the noise hits pull the midpoint down
    assert fit(CHARGES, counts, MANY).midpoint < 0.95


def test_counts_above_the_injections_are_reported():
    counts = erf_counts(CHARGES, 1.0, 0.2, injections=100)
    doubled = (CHARGES >= 1.2) & (CHARGES <= 1.4)
    counts[doubled] += 25
    assert np.all(counts[doubled] > 100)
    result = fit(CHARGES, counts, 100)
    assert result.over_points == 3
    assert result.over_share == pytest.approx(3 / CHARGES.size)
    assert result.excess_pulses == int(np.sum(counts[doubled] - 100))
    print(f"midpoint {result.midpoint:.4f} fC with the counts clipped")
    assert result.midpoint == pytest.approx(1.0, abs=0.05)


def test_errors_match_the_scatter_of_noisy_fits():
    rng = np.random.default_rng(7)
    probability = erf_counts(CHARGES, 1.0, 0.2) / MANY
    fits = [fit(CHARGES, rng.binomial(50, probability), 50) for _ in range(300)]
    scatter = np.std([result.midpoint for result in fits])
    quoted = np.mean([result.midpoint_error for result in fits])
    print(f"midpoint scatter {scatter:.4f} fC, quoted error {quoted:.4f} fC")
    assert quoted == pytest.approx(scatter, rel=0.2)
    assert np.mean([result.midpoint for result in fits]) == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("x, counts, injections, message", [
    (CHARGES[:3], [0, 50, 100], 100, "only 3 scan points"),
    (CHARGES, np.zeros(CHARGES.size), 100, "no point above"),
    (CHARGES, np.full(CHARGES.size, 100), 100, "no point below"),
    (CHARGES, np.full(CHARGES.size, 60), 100, "no point below"),
    (CHARGES[:-1], erf_counts(CHARGES, 1.0, 0.2, 100), 100, "counts"),
    (CHARGES, erf_counts(CHARGES, 1.0, 0.2, 100), [100] * 3, "injection numbers"),
    (CHARGES, np.where(CHARGES == 1.0, np.nan, erf_counts(CHARGES, 1.0, 0.2, 100)), 100, "finite"),
    (CHARGES, np.where(CHARGES == 1.0, -5, erf_counts(CHARGES, 1.0, 0.2, 100)), 100, "positive"),
    (CHARGES, erf_counts(CHARGES, 1.0, 0.2, 100) + 0.5, 100, "whole"),
    (CHARGES, erf_counts(CHARGES, 1.0, 0.2, 100), 0, "zero injections"),
    (CHARGES, erf_counts(CHARGES, 1.0, 0.2, 100), np.where(CHARGES == 0.5, 0, 100), "zero injections"),
    (np.where(CHARGES == 0.5, np.inf, CHARGES), erf_counts(CHARGES, 1.0, 0.2, 100), 100, "scan points"),
    (CHARGES, ["12"] + ["x"] * (CHARGES.size - 1), 100, "not numeric"),
    (CHARGES, np.ones((CHARGES.size, 2)), 100, "one-dimensional"),
    (CHARGES, np.where(CHARGES < 1.0, 0, 100), 100, "not resolved"),
])
def test_bad_scans_fail(x, counts, injections, message):
    with pytest.raises(SCurveError, match=message):
        fit(x, counts, injections)


@pytest.mark.parametrize("pedestal", [-0.1, 1.0, float("nan")])
def test_pedestal_outside_its_range_fails(pedestal):
    with pytest.raises(SCurveError, match="pedestal"):
        fit(CHARGES, erf_counts(CHARGES, 1.0, 0.2, 100), 100, pedestal=pedestal)
