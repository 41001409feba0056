"""Edges, frequencies and sampled bits from simulated waveforms."""

import numpy as np

from . import dsp


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite waveform")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, values


def _crossings(time, values, threshold):
    """Interpolated times of every threshold crossing, and whether each one rises."""
    time, values = _waveform(time, values)
    above = values >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), above[index + 1]


def rising_edges(time, values, threshold):
    """Interpolated times where the waveform rises through the threshold."""
    crossings, rising = _crossings(time, values, threshold)
    return crossings[rising]


def frequency(time, values, threshold, start, stop, least_periods=2):
    """Mean frequency from the rising edges inside [start, stop]."""
    edges = rising_edges(time, values, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_periods + 1:
        raise ValueError(f"only {edges.size} edges between {start:.3g} and {stop:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def shortest_phase(time, values, threshold, start, stop):
    """Shortest time the waveform stays above or below the threshold in [start, stop].

    Only phases with both ends inside the window count. The DFF and XOR that
    quantize a ring see both of its edges only while each phase is longer
    than one sampling period.
    """
    crossings, _ = _crossings(time, values, threshold)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 3:
        raise ValueError(f"only {crossings.size} crossings between {start:.3g} and {stop:.3g} s")
    return float(np.min(np.diff(crossings)))


def missed_edges(time, values, threshold, instants, bits):
    """Crossings of the waveform that a sampled XOR stream does not show.

    bits[k] is the XOR of the waveform's levels sampled at instants[k] and
    instants[k + 1], so while every phase outlasts one sampling period the
    stream has a one for each crossing between the first and last instant.
    A phase shorter than that hides two crossings; a crossing inside a
    flop's aperture at either end may count on the other side.
    """
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if instants.ndim != 1 or bits.ndim != 1 or instants.size != bits.size + 1 or bits.size == 0:
        raise ValueError("need one more instant than bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits outside 0 and 1")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("instants are not rising")
    crossings, _ = _crossings(time, values, threshold)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("instants outside the waveform")
    inside = np.count_nonzero((crossings > instants[0]) & (crossings <= instants[-1]))
    # a ring that does not run would show no crossing and no one, which is no pass
    if inside < 2:
        raise ValueError(f"only {inside} crossings between the first and last instant")
    return int(inside - np.sum(bits))


def sample_bits(time, values, threshold, instants):
    """Logic level of the waveform at each instant."""
    time, values = _waveform(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instant outside the waveform")
    levels = np.interp(instants, time, values)
    return (levels >= threshold).astype(int)


def counts_in_window(frequency_hz, window_cycles=16384, clock_hz=80e6):
    """XOR pulses that a ring at this frequency gives in the count window."""
    if not np.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ValueError(f"bad ring frequency {frequency_hz}")
    if frequency_hz >= clock_hz / 2:
        raise ValueError("ring above fs2/2, the XOR count folds")
    return int(round(2 * frequency_hz * window_cycles / clock_hz))


def line_deviation_pct_span(inputs, outputs):
    """Largest deviation from the least-squares line, in % of the output span."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise ValueError("need at least three matching points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("non-finite point")
    slope, offset = np.polyfit(inputs, outputs, 1)
    span = abs(slope) * (inputs.max() - inputs.min())
    if span <= 1e-12 * max(1.0, np.max(np.abs(outputs))):
        raise ValueError("flat response")
    return 100.0 * np.max(np.abs(outputs - (slope * inputs + offset))) / span


def settle_time(time, values, target, tolerance):
    """First time after which the waveform stays within target +- tolerance."""
    time, values = _waveform(time, values)
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("never settles inside the record")
    return float(time[last + 1])


def running_since(edges, largest_gap, stop):
    """First edge after which no gap exceeds largest_gap up to stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or stop - edges[-1] > largest_gap:
        raise ValueError("not running at the end of the record")
    gaps = np.diff(edges)
    long = np.nonzero(gaps > largest_gap)[0]
    return float(edges[0] if long.size == 0 else edges[long[-1] + 1])


def conversion_unit(states, drive, lags=16, oversampling=8):
    """State change per fs1 period of full DAC drive, from a conversion record.

    states holds the differential state at the end of each fs2 interval, one
    more value than drive, which holds the DAC drive (+1 raises the state) in
    each interval. The state change of each interval is regressed on the
    drive of that interval and the lags - 1 before it, with a constant for the
    input, so the whole DAC response counts and not a window of it. Returns
    the unit in volts and the rms residual of the fit.
    """
    coefficients, residual = _drive_regression(states, drive, lags)
    return oversampling * float(np.sum(coefficients)), residual


def conversion_response(states, drive, lags=16):
    """Share of a DAC step that lands in each fs2 interval from the step on.

    The taps of the same regression as conversion_unit, over their sum, so an
    ideal integrator gives 1 followed by zeros. Returns the taps and their
    centroid in fs2 intervals.
    """
    coefficients, _ = _drive_regression(states, drive, lags)
    total = float(np.sum(coefficients))
    if abs(total) < 1e-12:
        raise ValueError("no response to the drive")
    taps = coefficients / total
    return taps, float(np.sum(np.arange(lags) * taps))


def _drive_regression(states, drive, lags):
    states = np.asarray(states, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if states.ndim != 1 or drive.ndim != 1 or states.size != drive.size + 1:
        raise ValueError("need one more state than drive values")
    if not np.all(np.isfinite(states)):
        raise ValueError("non-finite state")
    if not np.all(np.isin(drive, (-1, 1))):
        raise ValueError("drive values outside -1 and +1")
    if drive.size < 4 * (lags + 1):
        raise ValueError("record too short for the regression")

    # one row for each interval with a full history
    steps = np.diff(states)[lags - 1:]
    columns = [drive[lags - 1 - k:drive.size - k] for k in range(lags)]
    design = np.column_stack(columns + [np.ones(steps.size)])
    coefficients, _, rank, _ = np.linalg.lstsq(design, steps, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("drive pattern too poor to separate the lags")
    residual = steps - design @ coefficients
    return coefficients[:lags], float(np.sqrt(np.mean(residual ** 2)))


def stage2_gain_error_pct(difference, level_unit, unit, target):
    """Stage-2 gain against its coefficient, referred to the conversion unit.

    difference is C_A - C_B counted between levels A and B, which lie
    level_unit either side of the reset state; the target is the count for
    levels exactly one conversion unit either side.
    """
    if not (level_unit > 0 and unit > 0 and target > 0):
        raise ValueError("levels, unit and target must be positive")
    return 100.0 * (difference * unit / (level_unit * target) - 1)


def alignment_error_periods(states, y2p, y2n, oversampling=dsp.OVERSAMPLING,
                            assumed=dsp.STAGE2_LAG_PERIODS, search=(-4.0, 12.0)):
    """Stage 2's lag behind the recorded state, less the lag that the alignment assumes.

    states holds the differential state at every fs2 interval boundary of a
    DC conversion record, one more value than the XOR streams y2p and y2n
    of the same intervals. The density y2p - y2n is fitted, with a free
    scale and offset, to the state's mean over each interval taken a
    fractional number of CLK periods late, and the lag with the least
    residual is kept. Both sides pass the sinc3 filter by `oversampling`
    first, without decimation, so the rings' quantization averages out.
    The scale is free, so the states may be in volts. A positive result
    means that stage 2 follows later than the alignment assumes, a negative
    one that it follows earlier (a stage 2 ahead of the state reads below
    -assumed).
    """
    states = np.asarray(states, dtype=float)
    y2p = np.asarray(y2p, dtype=float)
    y2n = np.asarray(y2n, dtype=float)
    if states.ndim != 1 or y2p.ndim != 1 or y2p.shape != y2n.shape:
        raise ValueError("need 1-D states and two XOR streams of equal length")
    if states.size != y2p.size + 1:
        raise ValueError("need one more state than stream values")
    if not np.all(np.isfinite(states)):
        raise ValueError("non-finite state")
    if not (np.all(np.isin(y2p, (0, 1))) and np.all(np.isin(y2n, (0, 1)))):
        raise ValueError("XOR bits outside 0 and 1")
    earliest, latest = search
    if not (np.isfinite(earliest) and np.isfinite(latest) and earliest < latest):
        raise ValueError(f"bad search range {search}")

    # keep the intervals whose window lies inside the record at every lag tried
    kernel = dsp.sinc3_kernel(oversampling)
    first = int(np.ceil(max(latest, 0.0))) + 1
    stop = y2p.size - int(np.ceil(max(-earliest, 0.0))) - 1
    intervals = np.arange(first, stop)
    if intervals.size < 16 * oversampling + kernel.size:
        raise ValueError(f"{y2p.size} intervals are too short for the lag search")
    density = np.convolve((y2p - y2n)[intervals], kernel, mode="valid")
    if np.ptp(states) == 0 or np.ptp(density) == 0:
        raise ValueError("the state or the stage-2 density does not move")

    def fit(lag):
        seen = np.convolve(dsp.delayed_means(states, lag, intervals), kernel, mode="valid")
        design = np.column_stack([seen, np.ones(seen.size)])
        coefficients, *_ = np.linalg.lstsq(design, density, rcond=None)
        return float(np.sum((density - design @ coefficients) ** 2)), float(coefficients[0])

    # search a coarse grid, then a fine one around its best point
    coarse = np.arange(earliest, latest + 1e-9, 0.25)
    misfit = [fit(lag)[0] for lag in coarse]
    centre = coarse[int(np.argmin(misfit))]
    fine = np.arange(max(earliest, centre - 0.25), min(latest, centre + 0.25) + 1e-9, 0.005)
    misfit = [fit(lag)[0] for lag in fine]
    best = fine[int(np.argmin(misfit))]
    if best <= earliest + 0.25 or best >= latest - 0.25:
        raise ValueError(f"best lag {best:.2f} at the edge of the search {search}")
    if fit(best)[1] <= 0:
        raise ValueError("stage 2 moves against the state: swapped rings or state sign")
    return float(best - assumed)


def _running_integral(time, values):
    """Trapezoidal integral of the waveform from its first point."""
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])


def phase_delay(time, state, edges, low=-25e-9, high=100e-9, step=0.5e-9, skip=None,
                least_edges=8):
    """Delay from a state waveform to a ring's phase.

    Rising edge n of the ring, at t_n, is taken to satisfy
    n = phi0 + f0 t_n + k S(t_n - tau), where S is the running integral of
    the state, so the ring's frequency is f0 + k state(t - tau). For each
    trial tau the fit is linear in phi0, f0 and k; tau is searched on a grid
    of `step` from low to high and refined by golden section around the
    grid's best point. Only edges whose delayed instant lies inside the
    waveform for every trial count, so each trial fits the same edges.

    Edges inside skip = (start, stop) keep their place in the count but are
    left out of the fit. Where the state steps and the ring's response is
    not a pure delay, skipping the step leaves the phase offset between the
    settled stretches, so tau is the response's mean delay.
    Returns (tau in s, k in Hz per unit of the state, rms residual in periods).
    """
    time, state = _waveform(time, state)
    edges = np.asarray(edges, dtype=float)
    if not (low < high and step > 0):
        raise ValueError("empty search range")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite 1-D array")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not rising")
    edges = edges[(edges - high >= time[0]) & (edges - low <= time[-1])]
    counts = np.arange(edges.size, dtype=float)
    if skip is not None:
        if not skip[0] < skip[1]:
            raise ValueError("empty skipped span")
        before = np.count_nonzero(edges < skip[0])
        after = np.count_nonzero(edges > skip[1])
        if min(before, after) < 3:
            raise ValueError(f"{before} edges before and {after} after the skipped span, "
                             "at least 3 each")
        kept = (edges < skip[0]) | (edges > skip[1])
        edges, counts = edges[kept], counts[kept]
    if edges.size < least_edges:
        raise ValueError(f"only {edges.size} edges inside the waveform for every trial delay")

    integral = _running_integral(time, state)
    # centred and scaled columns keep the fit well conditioned
    offset = edges.mean()
    scale = edges.max() - edges.min()

    def fit(tau):
        shifted = np.interp(edges - tau, time, integral)
        shifted = shifted - shifted.mean()
        spread = np.max(np.abs(shifted))
        design = np.column_stack([np.ones(edges.size), (edges - offset) / scale,
                                  shifted / spread if spread > 0 else shifted])
        coefficients, _, rank, _ = np.linalg.lstsq(design, counts, rcond=1e-9)
        if rank < 3:
            raise ValueError("the state does not move over the edges, so no delay shows")
        residual = counts - design @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients[2] / spread

    trials = np.arange(low, high + step / 2, step)
    residuals = [fit(tau)[0] for tau in trials]
    best = int(np.argmin(residuals))
    if best in (0, trials.size - 1):
        raise ValueError(f"best delay at the end of the range {low:.3g} to {high:.3g} s")

    # golden section between the grid's neighbours of the best point
    ratio = (np.sqrt(5) - 1) / 2
    left, right = trials[best - 1], trials[best + 1]
    inner_left = right - ratio * (right - left)
    inner_right = left + ratio * (right - left)
    value_left, value_right = fit(inner_left)[0], fit(inner_right)[0]
    while right - left > 1e-13:
        if value_left < value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - ratio * (right - left)
            value_left = fit(inner_left)[0]
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + ratio * (right - left)
            value_right = fit(inner_right)[0]
    tau = (left + right) / 2
    residual, gain = fit(tau)
    return float(tau), float(gain), residual



def crossing_rate(time, values, threshold, start, stop):
    """Threshold crossings per second over [start, stop], with fractional ends.

    The crossing count is taken as rising by one at each crossing and
    linearly between them, so a window that cuts a half period counts its
    part of it. A ring's XOR stream gives one pulse for each crossing, so
    this is its pulse rate without the record's end quantization.
    """
    crossings, _ = _crossings(time, values, threshold)
    if not start < stop:
        raise ValueError("empty window")
    if crossings.size < 3 or crossings[0] > start or crossings[-1] < stop:
        raise ValueError("the crossings do not span the window")
    index = np.arange(crossings.size, dtype=float)
    counted = np.interp([start, stop], crossings, index)
    return float((counted[1] - counted[0]) / (stop - start))
