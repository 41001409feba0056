"""Conversion unit from a conversion record, and the stage-2 gain against it."""

import numpy as np
import pytest

from fanmash import measure


def record(unit, intervals=600, seed=3, ringing=True, noise=0.0, offset=0.004):
    """A state driven by a random DAC pattern through a known response."""
    rng = np.random.default_rng(seed)
    drive = np.repeat(rng.choice((-1, 1), intervals // 8), 8)
    # per-interval response that sums to unit / 8, spread over 6 intervals
    response = np.array([0.55, 0.35, 0.2, -0.15, 0.08, -0.03]) if ringing else np.array([1.0])
    response = response / response.sum() * unit / 8
    steps = np.convolve(drive, response)[:drive.size] + offset
    steps += noise * rng.standard_normal(drive.size)
    states = np.concatenate([[0.0], np.cumsum(steps)])
    return states, drive


@pytest.mark.parametrize("unit", [0.32, 0.4, 0.48])
def test_known_unit(unit):
    states, drive = record(unit)
    found, residual = measure.conversion_unit(states, drive)
    assert found == pytest.approx(unit, rel=1e-9)
    assert residual < 1e-9


def test_known_unit_with_noise():
    states, drive = record(0.4, intervals=2400, noise=1e-3)
    found, residual = measure.conversion_unit(states, drive)
    assert found == pytest.approx(0.4, rel=2e-3)
    assert residual == pytest.approx(1e-3, rel=0.1)


def test_factor_two_and_sign():
    states, drive = record(0.8)
    assert measure.conversion_unit(states, drive)[0] == pytest.approx(0.8, rel=1e-9)
    # the conversion's own feedback: a drive given with the wrong sign reads negative
    assert measure.conversion_unit(states, -drive)[0] == pytest.approx(-0.8, rel=1e-9)


def test_response_longer_than_the_lags_is_seen():
    # a tail past the lags leaves a residual instead of a silent error
    states, drive = record(0.4)
    short, residual = measure.conversion_unit(states, drive, lags=3)
    assert residual > 1e-4


def test_garbled_records_fail():
    states, drive = record(0.4)
    with pytest.raises(ValueError):
        measure.conversion_unit(states[:-1], drive)
    with pytest.raises(ValueError):
        measure.conversion_unit(states, np.where(drive > 0, 1, 0))
    bad = states.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        measure.conversion_unit(bad, drive)
    with pytest.raises(ValueError):
        measure.conversion_unit(states, np.ones_like(drive))
    with pytest.raises(ValueError):
        measure.conversion_unit(states[:40], drive[:39])


def test_gain_error_against_unit():
    # counts on target, levels 3% under the conversion unit: gain 3.1% high
    error = measure.stage2_gain_error_pct(12288, 0.388, 0.4, 12288)
    assert error == pytest.approx(100 * (0.4 / 0.388 - 1), rel=1e-12)
    # matched levels leave the count error alone, and its sign
    assert measure.stage2_gain_error_pct(12000, 0.4, 0.4, 12288) == pytest.approx(
        100 * (12000 / 12288 - 1))
    assert measure.stage2_gain_error_pct(12576, 0.4, 0.4, 12288) > 0
    with pytest.raises(ValueError):
        measure.stage2_gain_error_pct(12288, -0.4, 0.4, 12288)


def test_response_taps_known_answer():
    states, drive = record(0.4)
    taps, centroid = measure.conversion_response(states, drive)
    shape = np.array([0.55, 0.35, 0.2, -0.15, 0.08, -0.03])
    expected = np.concatenate([shape / shape.sum(), np.zeros(10)])
    assert taps == pytest.approx(expected, abs=1e-9)
    assert centroid == pytest.approx(np.sum(np.arange(16) * expected), abs=1e-9)


def test_response_late_by_one_interval():
    # the same response one interval later moves the centroid by exactly one
    states, drive = record(0.4)
    late = np.concatenate([[0.0], states[:-1]])
    early_centroid = measure.conversion_response(states, drive)[1]
    late_taps, late_centroid = measure.conversion_response(late, drive)
    assert late_centroid == pytest.approx(early_centroid + 1, abs=1e-6)
    assert late_taps[0] == pytest.approx(0, abs=1e-9)


def test_ideal_response_and_inverted_drive():
    states, drive = record(0.4, ringing=False)
    taps, centroid = measure.conversion_response(states, drive)
    assert taps[0] == pytest.approx(1.0, abs=1e-9) and centroid == pytest.approx(0, abs=1e-9)
    # the taps are normalised, so an inverted drive gives the same shape
    assert measure.conversion_response(states, -drive)[0] == pytest.approx(taps, abs=1e-9)


def test_response_of_garbled_record_fails():
    states, drive = record(0.4)
    with pytest.raises(ValueError):
        measure.conversion_response(states[:-1], drive)
    with pytest.raises(ValueError):
        measure.conversion_response(np.zeros_like(states), drive)
