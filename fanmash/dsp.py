"""Recombination, decimation and the figures taken from the output."""

import numpy as np

OVERSAMPLING = 8        # fs2 / fs1
G2 = 0.375              # target y2P - y2N density per state unit
FULL_SCALE = 0.8        # DAC units at 1.2 V differential peak


def _bits(stream, name, allowed):
    values = np.asarray(stream, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D stream")
    if not np.all(np.isin(values, allowed)):
        raise ValueError(f"{name}: values outside {allowed}")
    return values


def recombine(y1, y2p, y2n, oversampling=OVERSAMPLING, g2=G2):
    """Output in DAC units at fs2.

    y1 holds the DAC state (+1 or -1) during each fs2 interval, and y2p, y2n
    the XOR bits that report ring edges in the same interval.
    """
    y1 = _bits(y1, "y1", (-1, 1))
    y2p = _bits(y2p, "y2p", (0, 1))
    y2n = _bits(y2n, "y2n", (0, 1))
    if not (y1.size == y2p.size == y2n.size):
        raise ValueError("streams differ in length")

    # first stage, half-sample aligned with the piecewise-linear state
    first = 0.5 * (y1[1:] + y1[:-1])

    # second stage, differentiated density
    density = y2p - y2n
    second = (oversampling / g2) * (density[1:] - density[:-1])
    return first + second


def sinc3_kernel(factor=OVERSAMPLING):
    box = np.ones(factor) / factor
    return np.convolve(np.convolve(box, box), box)


def sinc3_gain(frequency_ratio, factor=OVERSAMPLING):
    """Magnitude of the sinc3 filter at f / f_in."""
    x = np.pi * frequency_ratio
    if abs(np.sin(x)) < 1e-15:
        return 1.0
    return abs(np.sin(factor * x) / (factor * np.sin(x))) ** 3


def decimate(stream, factor=OVERSAMPLING):
    """Sinc3 decimation, keeping only outputs whose window is full."""
    stream = np.asarray(stream, dtype=float)
    kernel = sinc3_kernel(factor)
    if stream.ndim != 1 or stream.size < kernel.size:
        raise ValueError("stream shorter than the sinc3 window")
    filtered = np.convolve(stream, kernel, mode="valid")
    return filtered[::factor]


def dc_error_pct_fs(decimated, expected_fs, count=64):
    """Mean of the last `count` decimated samples against a DC input, in % FS."""
    decimated = np.asarray(decimated, dtype=float)
    if decimated.size < count:
        raise ValueError(f"need {count} decimated samples, have {decimated.size}")
    if not np.all(np.isfinite(decimated)):
        raise ValueError("non-finite sample")
    mean_fs = decimated[-count:].mean() / FULL_SCALE
    return 100.0 * (mean_fs - expected_fs)


def sine_fit(samples, cycles_per_sample):
    """Least-squares amplitude, phase and offset at a known frequency."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise ValueError("need at least 8 finite samples")
    n = np.arange(samples.size)
    phase = 2 * np.pi * cycles_per_sample * n
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(offset)


def sine_amplitude_error_pct_fs(decimated, cycles_per_sample, expected_fs,
                                factor=OVERSAMPLING):
    """Fitted amplitude against the applied one, in % FS.

    The known droop of the sinc3 decimator at the test frequency is divided
    out, so the figure reports the modulator alone.
    """
    amplitude, _, _ = sine_fit(decimated, cycles_per_sample)
    droop = sinc3_gain(cycles_per_sample / factor, factor)
    return 100.0 * (amplitude / droop / FULL_SCALE - expected_fs)


def _inband(values, band):
    """Windowed spectrum of a decimated record, in-band bins without DC."""
    window = np.blackman(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    bins = np.arange(spectrum.size)
    # the window's main lobe spans three bins either side of DC
    keep = (bins > 3) & (bins <= band * values.size)
    if not np.any(keep):
        raise ValueError("record too short for the band")
    return spectrum[keep]


def cancellation(y1, y2p, y2n, level_fs, band=1 / 64, oversampling=OVERSAMPLING, g2=G2):
    """How far stage 2 cancels stage 1's in-band quantization error.

    The error of a DC record is split into its stage-1 part and the stage-2
    part before the 1/G2 coefficient, each decimated by the sinc3 filter.
    Returns the in-band stage-1 error over the residual, in dB, with the
    nominal coefficient and with the coefficient that fits best, and the
    best coefficient over the nominal one. band is in units of fs1.
    """
    y1 = _bits(y1, "y1", (-1, 1))
    y2p = _bits(y2p, "y2p", (0, 1))
    y2n = _bits(y2n, "y2n", (0, 1))
    if not (y1.size == y2p.size == y2n.size):
        raise ValueError("streams differ in length")
    first = 0.5 * (y1[1:] + y1[:-1]) - level_fs * FULL_SCALE
    density = y2p - y2n
    second = oversampling * (density[1:] - density[:-1])
    stage1 = _inband(decimate(first, oversampling), band)
    stage2 = _inband(decimate(second, oversampling), band)

    def power(spectrum):
        return float(np.sum(np.abs(spectrum) ** 2))

    # the fit is real because both parts share the window and the bins
    inverse = -float(np.real(np.vdot(stage2, stage1))) / power(stage2)
    nominal = power(stage1 + stage2 / g2)
    best = power(stage1 + inverse * stage2)
    reference = power(stage1)
    return (10 * np.log10(reference / nominal), 10 * np.log10(reference / best),
            (1 / inverse) / g2)
