"""Stream alignment, its cancellation figures and the measured alignment error."""

import numpy as np
import pytest

from fanmash import dsp, ideal, measure

LEVEL = 0.4
IDEAL = (1.0,)
# a stage-1 response and a stage-2 lag of the size the transistors show, held
# here so that the known answers do not move with the product's alignment
LATE_RESPONSE = (0.09, 1.0067, -0.0967)
LATE_LAG = 2.64


def record(periods, lag=0.0, response=IDEAL, ring_gain=7.5e6, with_states=False):
    inputs = np.full(periods * dsp.OVERSAMPLING, LEVEL * dsp.FULL_SCALE)
    return ideal.simulate(inputs, ring_gain=ring_gain, response=response, lag=lag,
                          with_states=with_states)


def centroid(taps):
    taps = np.asarray(taps, dtype=float)
    return float(np.sum(np.arange(taps.size) * taps) / np.sum(taps))


def test_taps_known_answer():
    assert np.allclose(dsp.alignment_taps(IDEAL, 0.0), [1.0])
    assert np.allclose(dsp.alignment_taps(IDEAL, 2.25), [0, 0, 0.75, 0.25])
    assert np.allclose(dsp.alignment_taps((1.0, 1.0), 1.0), [0, 0.5, 0.5])
    assert np.allclose(dsp.ALIGNMENT,
                       dsp.alignment_taps(dsp.STAGE1_RESPONSE, dsp.STAGE2_LAG_PERIODS))


@pytest.mark.parametrize("response", [IDEAL, dsp.STAGE1_RESPONSE, *dsp.CORNER_RESPONSES.values()])
@pytest.mark.parametrize("lag", [0.0, 0.3, 1.0, 2.64, 3.9])
def test_taps_sum_and_centroid(response, lag):
    taps = dsp.alignment_taps(response, lag)
    assert taps.sum() == pytest.approx(1.0, abs=1e-12)
    assert centroid(taps) == pytest.approx(centroid(response) + lag, abs=1e-12)


def test_unaligned_is_todays_recombination():
    rng = np.random.default_rng(7)
    y1 = rng.choice((-1, 1), 400)
    y2p = rng.integers(0, 2, 400)
    y2n = rng.integers(0, 2, 400)
    density = y2p - y2n
    today = 0.5 * (y1[1:] + y1[:-1]) + (8 / 0.375) * (density[1:] - density[:-1])
    assert np.array_equal(dsp.recombine(y1, y2p, y2n, alignment=IDEAL), today)
    aligned = dsp.recombine(y1, y2p, y2n)
    assert not np.allclose(aligned, today)


def test_align_holds_first_value():
    assert np.allclose(dsp.align([1, -1, 1, 1], (0.5, 0.5)), [1, 0, 0, 1])
    assert np.allclose(dsp.align([-1, 1, 1], (0, 0, 1)), [-1, -1, -1])


def test_delayed_means_on_a_ramp():
    states = np.arange(11.0)
    assert np.allclose(dsp.delayed_means(states, 0.0), np.arange(10) + 0.5)
    late = dsp.delayed_means(states, 0.5)
    assert late[0] == pytest.approx(0.125)
    assert np.allclose(late[1:], np.arange(1, 10))
    assert np.allclose(dsp.delayed_means(states, -2.0, np.arange(8)), np.arange(8) + 2.5)
    with pytest.raises(ValueError):
        dsp.delayed_means(states, -0.5)


def test_ideal_states_follow_the_response():
    response = dsp.CORNER_RESPONSES["ff_hot"]
    y1, _, _, states = record(40, response=response, with_states=True)
    drive = np.convolve(np.concatenate([np.ones(len(response) - 1), y1]), response, mode="valid")
    assert np.allclose(np.diff(states), (LEVEL * dsp.FULL_SCALE - drive) / dsp.OVERSAMPLING)


def test_only_the_matching_alignment_cancels():
    response = LATE_RESPONSE
    lag = LATE_LAG
    taps = dsp.alignment_taps(response, lag)
    late = record(517, lag, response)
    matched = dsp.cancellation_bins(*late, LEVEL, alignment=taps)
    reversed_taps = dsp.cancellation_bins(*late, LEVEL, alignment=taps[::-1])
    wrong_sign = dsp.cancellation_bins(*record(517, -lag, response), LEVEL, alignment=taps)
    print(f"matched {matched.nominal_db:.1f} dB over {matched.bins} bins, "
          f"taps reversed {reversed_taps.nominal_db:.1f} dB, "
          f"lag of the wrong sign {wrong_sign.nominal_db:.1f} dB")
    assert matched.nominal_db >= 45
    assert reversed_taps.nominal_db <= matched.nominal_db - 10
    assert wrong_sign.nominal_db <= matched.nominal_db - 10
    assert matched.best_ratio == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("error", [0.04, -0.04])
def test_gain_error_reads_in_phase(error):
    result = dsp.cancellation_bins(*record(261, ring_gain=7.5e6 * (1 + error)), LEVEL,
                                   alignment=IDEAL)
    print(f"gain {error:+.2f}: in phase {result.in_phase_db:.1f} dB ({result.in_phase:+.4f}), "
          f"quadrature {result.quadrature_db:.1f} dB ({result.quadrature:+.4f})")
    assert result.in_phase_db < result.quadrature_db - 6
    assert result.in_phase == pytest.approx(-error, rel=0.2)
    assert result.best_ratio == pytest.approx(1 + error, abs=0.01)
    parts = 10 ** (-result.in_phase_db / 10) + 10 ** (-result.quadrature_db / 10)
    assert parts == pytest.approx(10 ** (-result.nominal_db / 10), rel=1e-9)


@pytest.mark.parametrize("lag, assumed", [(3.64, 2.64), (2.64, 3.64)])
def test_lag_error_reads_in_quadrature(lag, assumed):
    response = dsp.STAGE1_RESPONSE
    result = dsp.cancellation_bins(*record(517, lag, response), LEVEL,
                                   alignment=dsp.alignment_taps(response, assumed))
    print(f"lag {lag} aligned for {assumed}: in phase {result.in_phase_db:.1f} dB, "
          f"quadrature {result.quadrature_db:.1f} dB ({result.quadrature:+.4f})")
    assert result.quadrature_db < result.in_phase_db - 6
    assert np.sign(result.quadrature) == np.sign(lag - assumed)


@pytest.mark.parametrize("lag", [0.0, 1.0, 2.64, 3.0])
def test_alignment_error_recovers_lag(lag):
    y1, y2p, y2n, states = record(256, lag, dsp.STAGE1_RESPONSE, with_states=True)
    error = measure.alignment_error_periods(states, y2p, y2n)
    print(f"lag {lag}: alignment error {error:+.3f} periods")
    assert error == pytest.approx(lag - dsp.STAGE2_LAG_PERIODS, abs=0.1)

    # the DC benches' record length resolves it more coarsely
    y1, y2p, y2n, states = record(64, lag, with_states=True)
    assert abs(measure.alignment_error_periods(states, y2p, y2n, assumed=lag)) < 0.2


def test_alignment_error_reports_a_lead():
    y1, y2p, y2n, states = record(256, -1.0, dsp.STAGE1_RESPONSE, with_states=True)
    lag = measure.alignment_error_periods(states, y2p, y2n, assumed=0.0)
    print(f"stage 2 one period ahead: lag {lag:+.3f} periods")
    assert lag == pytest.approx(-1.0, abs=0.1)
    assert measure.alignment_error_periods(states, y2p, y2n) < -dsp.STAGE2_LAG_PERIODS


def test_garbled_alignment_fails():
    y1, y2p, y2n = record(64)
    for taps in [(0.5, 0.4), (), (1.0, np.nan), ((1.0,),)]:
        with pytest.raises(ValueError):
            dsp.recombine(y1, y2p, y2n, alignment=taps)
        with pytest.raises(ValueError):
            dsp.cancellation_bins(y1, y2p, y2n, LEVEL, alignment=taps)
    with pytest.raises(ValueError):
        dsp.align([1.0, np.nan], IDEAL)
    with pytest.raises(ValueError):
        dsp.recombine(y1[:-1], y2p, y2n)
    with pytest.raises(ValueError):
        dsp.cancellation_bins(y1, y2p[:-1], y2n, LEVEL)
    with pytest.raises(ValueError):
        dsp.cancellation_bins(y1[:40], y2p[:40], y2n[:40], LEVEL)
    with pytest.raises(ValueError):
        dsp.cancellation_bins(y1, y2p * 0, y2n * 0, LEVEL)
    with pytest.raises(ValueError):
        dsp.cancellation_bins(y1 * 0 + 1, y2p, y2n, LEVEL)
    for response, lag in [((1.0,), -0.5), ((1.0, -1.0), 1.0), ((np.nan,), 1.0), ((), 1.0),
                          ((1.0,), np.inf)]:
        with pytest.raises(ValueError):
            dsp.alignment_taps(response, lag)
    with pytest.raises(ValueError):
        ideal.simulate(np.zeros(64), lag=np.nan)
    with pytest.raises(ValueError):
        ideal.simulate(np.zeros(64), response=(1.0, np.nan))


def test_garbled_alignment_record_fails():
    y1, y2p, y2n, states = record(64, with_states=True)
    bad = states.copy()
    bad[100] = np.nan
    cases = [(bad, y2p, y2n), (states[:-1], y2p, y2n), (states, y2p, y2n[:-1]),
             (states, y2p * 2, y2n), (states[:161], y2p[:160], y2n[:160]),
             (-states, y2p, y2n), (states, y2n * 0, y2n * 0), (states * 0 + 0.1, y2p, y2n)]
    for case in cases:
        with pytest.raises(ValueError):
            measure.alignment_error_periods(*case)
