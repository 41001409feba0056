"""Stream alignment in the recombination."""

import numpy as np
import pytest

from fanmash import dsp

IDEAL = (1.0,)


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


def test_garbled_alignment_fails():
    rng = np.random.default_rng(7)
    y1 = rng.choice((-1, 1), 400)
    y2p = rng.integers(0, 2, 400)
    y2n = rng.integers(0, 2, 400)
    for taps in [(0.5, 0.4), (), (1.0, np.nan), ((1.0,),)]:
        with pytest.raises(ValueError):
            dsp.recombine(y1, y2p, y2n, alignment=taps)
        with pytest.raises(ValueError):
            dsp.cancellation(y1, y2p, y2n, 0.4, alignment=taps)
    with pytest.raises(ValueError):
        dsp.align([1.0, np.nan], IDEAL)
    for response, lag in [((1.0,), -0.5), ((1.0, -1.0), 1.0), ((np.nan,), 1.0), ((), 1.0),
                          ((1.0,), np.inf)]:
        with pytest.raises(ValueError):
            dsp.alignment_taps(response, lag)
