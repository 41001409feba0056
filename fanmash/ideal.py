"""Ideal dual-clock MASH modulator at fs2 resolution."""

import math

import numpy as np

from .dsp import OVERSAMPLING, delayed_means


def simulate(inputs, ring_gain=7.5e6, centre=20e6, fs2=80e6, oversampling=OVERSAMPLING,
             dac_delay=2, state=0.0, response=(1.0,), lag=0.0, with_states=False):
    """Bitstreams for an input given per fs2 interval, in DAC units.

    Returns y1 (DAC state in each interval), y2p, y2n (XOR bits), and with
    with_states also the state at every interval boundary. The comparator
    samples at each fs1 edge and the DAC follows `dac_delay` fs2 intervals
    later. The state change of each interval takes the DAC state of that
    interval and the ones before it through the response taps. The rings
    integrate the state `lag` CLK periods late (ahead if negative); the
    state before the record holds its starting value.
    """
    inputs = np.asarray(inputs, dtype=float)
    response = [float(tap) for tap in np.atleast_1d(np.asarray(response, dtype=float))]
    if not response or not all(math.isfinite(tap) for tap in response):
        raise ValueError("response: expected finite taps")
    if not math.isfinite(lag):
        raise ValueError("lag must be finite")
    count = inputs.size

    # run stage 1 past the record, on its last input, for a stage 2 that reads ahead
    extra = math.ceil(-lag) + 1 if lag < 0 else 0
    extended = np.concatenate([inputs, np.repeat(inputs[-1:], extra)])
    total = count + extra

    y1 = np.empty(total)
    means = np.empty(total)
    states = np.empty(total + 1)
    states[0] = state
    dac = 1.0
    pending = 1.0
    history = [dac] * len(response)
    for m in range(total):
        # comparator at fs1 edges, DAC after the retiming delay
        if m % oversampling == 0:
            pending = 1.0 if state >= 0 else -1.0
        if m % oversampling == dac_delay % oversampling:
            dac = pending
        y1[m] = dac

        # pass the DAC states, newest first, through the response
        history = [dac] + history[:-1]
        drive = sum(tap * value for tap, value in zip(response, history))

        # linear state over the interval
        slope = (extended[m] - drive) / oversampling
        means[m] = state + slope / 2
        state += slope
        states[m + 1] = state

    # rings integrate the mean of the state over the interval, lag periods late
    seen = means if lag == 0 else delayed_means(states, lag, np.arange(count))
    y2p = np.empty(count, dtype=int)
    y2n = np.empty(count, dtype=int)
    phase_p = 0.0
    phase_n = 0.25
    last_p = 0
    last_n = 0
    for m in range(count):
        phase_p += (centre + ring_gain * seen[m]) / fs2
        phase_n += (centre - ring_gain * seen[m]) / fs2

        # DFF samples the square wave, XOR against the last sample
        sample_p = int(np.floor(2 * phase_p)) % 2
        sample_n = int(np.floor(2 * phase_n)) % 2
        y2p[m] = sample_p ^ last_p
        y2n[m] = sample_n ^ last_n
        last_p, last_n = sample_p, sample_n

    if with_states:
        return y1[:count], y2p, y2n, states[:count + 1]
    return y1[:count], y2p, y2n


def first_stage_drive(level, periods, dither=0.3, seed=1):
    """DAC drive, one value per fs1 period, of a dithered first-order loop.

    level is the input in state units per fs1 period (0.8 at full scale);
    a drive of +1 raises the state by one unit. The dither makes the pattern
    rich enough to separate the lags of a regression on it, and the state
    stays within about 1 + |level| + dither units.
    """
    rng = np.random.default_rng(seed)
    state = 0.0
    drive = np.empty(periods)
    for period in range(periods):
        drive[period] = -1.0 if state + rng.uniform(-dither, dither) >= 0 else 1.0
        state += level + drive[period]
    return drive
