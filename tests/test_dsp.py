"""Recombination, decimator, DC mean and sine fit."""

import numpy as np
import pytest

from fanmash import dsp, ideal

FS1_CYCLES = 64 + 8
# the ideal model has no lag to align for
IDEAL = (1.0,)


def run_dc(level_fs):
    inputs = np.full(FS1_CYCLES * dsp.OVERSAMPLING, level_fs * dsp.FULL_SCALE)
    y1, y2p, y2n = ideal.simulate(inputs)
    return dsp.decimate(dsp.recombine(y1, y2p, y2n, alignment=IDEAL))


@pytest.mark.parametrize("level", [0.4, -0.4, 0.1])
def test_dc_known_answer(level):
    print(f"ideal modulator at {level:+.2f} FS")
    error = dsp.dc_error_pct_fs(run_dc(level), level)
    assert abs(error) < 0.5


def test_dc_swapped_rings_caught():
    inputs = np.full(FS1_CYCLES * 8, 0.32)
    y1, y2p, y2n = ideal.simulate(inputs)
    swapped = dsp.decimate(dsp.recombine(y1, y2n, y2p, alignment=IDEAL))
    assert abs(dsp.dc_error_pct_fs(swapped, 0.4)) > 2


def test_wrong_stage2_gain_leaks_noise():
    # A gain error leaks first-stage noise, which the mean hides and the spread shows.
    inputs = np.full(FS1_CYCLES * 8, 0.32)
    y1, y2p, y2n = ideal.simulate(inputs)
    spread = {}
    for factor in (0.5, 1.0, 2.0):
        out = dsp.decimate(dsp.recombine(y1, y2p, y2n, g2=dsp.G2 * factor, alignment=IDEAL))
        spread[factor] = out[-64:].std()
    assert spread[1.0] < 0.15
    assert spread[0.5] > 0.2 and spread[2.0] > 0.2


def test_dc_error_sign():
    samples = np.full(64, 0.33)
    assert dsp.dc_error_pct_fs(samples, 0.4) == pytest.approx(100 * (0.33 / 0.8 - 0.4))
    assert dsp.dc_error_pct_fs(-samples, -0.4) == pytest.approx(-100 * (0.33 / 0.8 - 0.4))


def test_decimator_dc_gain_and_length():
    out = dsp.decimate(np.ones(8 * 10))
    assert np.allclose(out, 1.0)
    assert dsp.sinc3_kernel().sum() == pytest.approx(1.0)
    assert dsp.sinc3_kernel().size == 22


def test_decimator_gain_matches_formula():
    ratio = 1 / 512
    n = np.arange(512 * 8)
    tone = np.sin(2 * np.pi * ratio * n)
    out = np.convolve(tone, dsp.sinc3_kernel(), mode="valid")
    assert np.max(np.abs(out)) == pytest.approx(dsp.sinc3_gain(ratio), rel=1e-4)
    assert dsp.sinc3_gain(1 / 8) == pytest.approx(0.0, abs=1e-12)


def test_sine_fit_known_and_double():
    n = np.arange(256)
    for amplitude in (0.32, 0.64):
        samples = amplitude * np.sin(2 * np.pi * n / 64 + 0.3) + 0.01
        fitted, _, offset = dsp.sine_fit(samples, 1 / 64)
        assert fitted == pytest.approx(amplitude, rel=1e-9)
        assert offset == pytest.approx(0.01, abs=1e-12)


def test_sine_amplitude_error_on_ideal_modulator():
    cycles = 64 * 2 + 8
    n = np.arange(cycles * 8)
    inputs = 0.32 * np.sin(2 * np.pi * n / 512)
    y1, y2p, y2n = ideal.simulate(inputs)
    decimated = dsp.decimate(dsp.recombine(y1, y2p, y2n, alignment=IDEAL))
    error = dsp.sine_amplitude_error_pct_fs(decimated[-128:], 1 / 64, 0.4)
    print(f"ideal sine amplitude error {error:+.3f} % FS")
    assert abs(error) < 0.3
    assert abs(dsp.sine_amplitude_error_pct_fs(decimated[-128:], 1 / 64, 0.2)) > 10


@pytest.mark.parametrize("bad", [
    ([1, -1, 0], [0, 1, 0], [0, 0, 1]),
    ([1, -1, 1], [0, 2, 0], [0, 0, 1]),
    ([1, -1], [0, 1, 0], [0, 0, 1]),
    ([1, float("nan"), 1], [0, 1, 0], [0, 0, 1]),
    ([], [], []),
])
def test_recombine_rejects_garbled(bad):
    with pytest.raises(ValueError):
        dsp.recombine(*bad)


def test_measurements_reject_garbled():
    with pytest.raises(ValueError):
        dsp.dc_error_pct_fs(np.ones(10), 0.4)
    with pytest.raises(ValueError):
        dsp.dc_error_pct_fs(np.full(64, np.nan), 0.4)
    with pytest.raises(ValueError):
        dsp.decimate(np.ones(5))
    with pytest.raises(ValueError):
        dsp.sine_fit([0.0, 1.0], 0.1)
