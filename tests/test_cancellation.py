"""Cancellation of stage 1's error by stage 2 on ideal records."""

import numpy as np
import pytest

from fanmash import dsp, ideal

PERIODS = 261
# the ideal model has no lag to align for
IDEAL = (1.0,)


def streams(ring_gain, level=0.4):
    inputs = np.full(PERIODS * 8, level * dsp.FULL_SCALE)
    return ideal.simulate(inputs, ring_gain=ring_gain)


def test_matched_gain_cancels():
    nominal, best, ratio = dsp.cancellation(*streams(7.5e6), 0.4, alignment=IDEAL)
    print(f"matched: {nominal:.1f} dB nominal, {best:.1f} dB best, ratio {ratio:.4f}")
    assert nominal > 30
    assert ratio == pytest.approx(1.0, abs=0.02)
    assert best >= nominal - 1e-9


@pytest.mark.parametrize("error", [0.04, -0.04])
def test_gain_error_found_with_its_sign(error):
    nominal, best, ratio = dsp.cancellation(*streams(7.5e6 * (1 + error)), 0.4, alignment=IDEAL)
    matched, _, _ = dsp.cancellation(*streams(7.5e6), 0.4, alignment=IDEAL)
    print(f"{error:+.2f}: {nominal:.1f} dB nominal, {best:.1f} dB best, ratio {ratio:.4f}")
    assert ratio == pytest.approx(1 + error, abs=0.01)
    assert nominal < matched - 6
    assert best > nominal + 6


def test_garbled_streams_fail():
    y1, y2p, y2n = streams(7.5e6)
    with pytest.raises(ValueError):
        dsp.cancellation(y1[:-1], y2p, y2n, 0.4)
    with pytest.raises(ValueError):
        dsp.cancellation(y1 * 0, y2p, y2n, 0.4)
    with pytest.raises(ValueError):
        dsp.cancellation(y1[:40], y2p[:40], y2n[:40], 0.4)
