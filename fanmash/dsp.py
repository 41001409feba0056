"""Recombination, decimation and the figures taken from the output."""

from typing import NamedTuple

import numpy as np

OVERSAMPLING = 8        # fs2 / fs1
G2 = 0.375              # target y2P - y2N density per state unit
FULL_SCALE = 0.8        # DAC units at 1.2 V differential peak

# Alignment, fixed for every corner and taken from block benches on the
# extracted VCO core. The stage-1 response is the share of a DAC step that
# lands in each fs2 interval from the step on, regressed on the conversion
# record of the calibration bench's sequence (code 64, commit 9aa5b63). The
# lag is the middle of the range that stage2_lag read from the state to the
# ring phase at the CI corners (28.1 ns at ss_cold to 36.9 ns at ff_hot, on
# commit 8dfa7ec); that range is wider than a fixed alignment can follow,
# which doc/failures.rst records.
CORNER_RESPONSES = {"tt": (0.1872, 0.85491, -0.03108, -0.00948),
                    "ss_cold": (0.28471, 0.63227, 0.08328, -0.00095),
                    "ff_hot": (-0.05341, 1.3549, -0.30673, 0.00597)}
_MEAN_RESPONSE = np.mean(list(CORNER_RESPONSES.values()), axis=0)
STAGE1_RESPONSE = tuple(float(tap) for tap in _MEAN_RESPONSE / _MEAN_RESPONSE.sum())
STAGE2_LAG_S = 32.5e-9
STAGE2_LAG_PERIODS = STAGE2_LAG_S * 80e6


def _bits(stream, name, allowed):
    values = np.asarray(stream, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D stream")
    if not np.all(np.isin(values, allowed)):
        raise ValueError(f"{name}: values outside {allowed}")
    return values


def alignment_taps(response, lag_periods):
    """FIR at fs2 that carries y1 through the stage-1 response and stage 2's lag.

    The response is scaled to unit sum, because its sum is the conversion
    unit, which the calibration and not the alignment takes care of. The lag,
    in CLK periods, is interpolated linearly between the two nearest taps.
    That gets the group delay exactly at low frequency and droops at most by
    (1 - cos w) / 4, under 2e-5 at the band edge of OSR 256, so in band it
    is as good as an exact fractional delay.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size == 0 or not np.all(np.isfinite(response)):
        raise ValueError("response: expected finite taps")
    total = response.sum()
    if total <= 0:
        raise ValueError(f"response sums to {total:.4g}")
    if not np.isfinite(lag_periods) or lag_periods < 0:
        raise ValueError(f"lag {lag_periods}: a causal filter needs a finite lag >= 0")

    # interpolate linearly between the nearest whole delays
    whole = int(np.floor(lag_periods))
    fraction = lag_periods - whole
    delay = np.zeros(whole + 2)
    delay[whole] = 1 - fraction
    delay[whole + 1] = fraction

    taps = np.convolve(response / total, delay)
    return np.trim_zeros(taps, "b")


def _taps(taps):
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size == 0 or not np.all(np.isfinite(taps)):
        raise ValueError("alignment: expected finite taps")
    if abs(taps.sum() - 1) > 1e-9:
        raise ValueError(f"alignment taps sum to {taps.sum():.12g}, not one")
    return taps


ALIGNMENT = tuple(float(tap) for tap in alignment_taps(STAGE1_RESPONSE, STAGE2_LAG_PERIODS))


def align(y1, taps):
    """y1 through a causal FIR, same length, the record's first value held before it."""
    y1 = np.asarray(y1, dtype=float)
    if y1.ndim != 1 or y1.size == 0 or not np.all(np.isfinite(y1)):
        raise ValueError("y1: expected a non-empty finite 1-D stream")
    taps = _taps(taps)
    history = np.concatenate([np.full(taps.size - 1, y1[0]), y1])
    return np.convolve(history, taps, mode="valid")


def _streams(y1, y2p, y2n):
    y1 = _bits(y1, "y1", (-1, 1))
    y2p = _bits(y2p, "y2p", (0, 1))
    y2n = _bits(y2n, "y2n", (0, 1))
    if not (y1.size == y2p.size == y2n.size):
        raise ValueError("streams differ in length")
    return y1, y2p, y2n


def recombine(y1, y2p, y2n, oversampling=OVERSAMPLING, g2=G2, alignment=ALIGNMENT):
    """Output in DAC units at fs2.

    y1 holds the DAC state (+1 or -1) during each fs2 interval, and y2p, y2n
    the XOR bits that report ring edges in the same interval. y1 passes the
    alignment FIR first; alignment=(1.0,) leaves it as it is.
    """
    y1, y2p, y2n = _streams(y1, y2p, y2n)
    aligned = align(y1, alignment)

    # first stage, half-sample aligned with the piecewise-linear state
    first = 0.5 * (aligned[1:] + aligned[:-1])

    # second stage, differentiated density
    density = y2p - y2n
    second = (oversampling / g2) * (density[1:] - density[:-1])
    return first + second


def delayed_means(states, lag, intervals=None):
    """Mean of a piecewise-linear state over each interval, taken lag periods late.

    states holds the state at every interval boundary, one more value than
    there are intervals, and intervals picks the intervals (all by default).
    Before the record the state holds its first value. A negative lag reads
    ahead, and a window that runs past the record's end raises.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 1 or states.size < 2 or not np.all(np.isfinite(states)):
        raise ValueError("states: expected at least two finite values")
    if not np.isfinite(lag):
        raise ValueError("lag must be finite")
    count = states.size - 1
    intervals = np.arange(count) if intervals is None else np.asarray(intervals)
    starts = intervals - lag
    if starts.size and starts.max() + 1 > count + 1e-9:
        raise ValueError(f"a lag of {lag} reads past the end of the record")

    # integrate the state from the first boundary
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (states[1:] + states[:-1]))])

    def integral_at(time):
        whole = np.clip(np.floor(time).astype(int), 0, count - 1)
        part = time - whole
        inside = (integral[whole] + states[whole] * part
                  + 0.5 * (states[whole + 1] - states[whole]) * part ** 2)
        return np.where(time < 0, states[0] * time, inside)

    return integral_at(starts + 1) - integral_at(starts)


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


def _parts(y1, y2p, y2n, level_fs, alignment, band, oversampling):
    """In-band spectra of stage 1's error and of the stage-2 term before 1/G2."""
    y1, y2p, y2n = _streams(y1, y2p, y2n)
    aligned = align(y1, alignment)
    first = 0.5 * (aligned[1:] + aligned[:-1]) - level_fs * FULL_SCALE
    density = y2p - y2n
    second = oversampling * (density[1:] - density[:-1])
    return (_inband(decimate(first, oversampling), band),
            _inband(decimate(second, oversampling), band))


def _power(spectrum):
    return float(np.sum(np.abs(spectrum) ** 2))


def _best_inverse(stage1, stage2):
    """Coefficient on the stage-2 term that leaves the least residual."""
    if _power(stage1) == 0 or _power(stage2) == 0:
        raise ValueError("a stage has no power in the band")

    # the fit is real because both parts share the window and the bins
    return -float(np.real(np.vdot(stage2, stage1))) / _power(stage2)


def cancellation(y1, y2p, y2n, level_fs, band=1 / 64, oversampling=OVERSAMPLING, g2=G2,
                 alignment=ALIGNMENT):
    """How far stage 2 cancels stage 1's in-band quantization error.

    The error of a DC record is split into its stage-1 part, with y1 through
    the alignment, and the stage-2 part before the 1/G2 coefficient, each
    decimated by the sinc3 filter. Returns the in-band stage-1 error over the
    residual, in dB, with the nominal coefficient and with the coefficient
    that fits best, and the best coefficient over the nominal one. band is in
    units of fs1. At the default band a 261-cycle record leaves one bin,
    which two fitted parameters can null, so cancellation_bins is the figure
    to judge by.
    """
    stage1, stage2 = _parts(y1, y2p, y2n, level_fs, alignment, band, oversampling)
    inverse = _best_inverse(stage1, stage2)
    nominal = _power(stage1 + stage2 / g2)
    best = _power(stage1 + inverse * stage2)
    reference = _power(stage1)
    return (10 * np.log10(reference / nominal), 10 * np.log10(reference / best),
            (1 / inverse) / g2)


class Residual(NamedTuple):
    """Cancellation over many bins, each figure in dB below stage 1's error."""
    nominal_db: float
    best_db: float
    best_ratio: float
    in_phase_db: float
    quadrature_db: float
    in_phase: float
    quadrature: float
    bins: int


def cancellation_bins(y1, y2p, y2n, level_fs, band=1 / 32, oversampling=OVERSAMPLING, g2=G2,
                      alignment=ALIGNMENT):
    """Cancellation of a DC record over every bin from 4 up to band (in fs1).

    Stage 1's error, with y1 through the alignment, and the stage-2 term are
    decimated apart and windowed, as in cancellation. The residual with the
    nominal coefficient is split, bin by bin, into its part in phase with
    stage 1's error and its part in quadrature. Their powers add up to the
    residual's, and each is given in dB below stage 1's error.

    in_phase and quadrature are the signed sums of those parts over the
    power of stage 1's error. in_phase is the fraction of stage 1's error
    left over, positive when stage 2 cancels too little (a gain below its
    coefficient reads as the gain's shortfall). quadrature is positive when
    the residual leads stage 1's error, which is what a stage-2 term later
    than the aligned y1 leaves, so a positive figure means that the
    alignment assumes too short a lag. best_ratio is the best-fit stage-2
    gain over G2, and best_db the cancellation with it.
    """
    stage1, stage2 = _parts(y1, y2p, y2n, level_fs, alignment, band, oversampling)
    reference = _power(stage1)
    residual = stage1 + stage2 / g2
    inverse = _best_inverse(stage1, stage2)

    # project each bin's residual on stage 1's error
    product = residual * np.conj(stage1)
    weight = np.abs(stage1) ** 2
    if np.any(weight == 0):
        raise ValueError("stage 1's error is zero in a bin of the band")
    in_phase = np.sum(np.real(product) ** 2 / weight)
    quadrature = np.sum(np.imag(product) ** 2 / weight)

    def below(power):
        return float(10 * np.log10(reference / power))

    return Residual(nominal_db=below(_power(residual)),
                    best_db=below(_power(stage1 + inverse * stage2)),
                    best_ratio=(1 / inverse) / g2,
                    in_phase_db=below(in_phase),
                    quadrature_db=below(quadrature),
                    in_phase=float(np.sum(np.real(product)) / reference),
                    quadrature=float(np.sum(np.imag(product)) / reference),
                    bins=int(stage1.size))
