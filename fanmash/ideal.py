"""Ideal dual-clock MASH modulator at fs2 resolution."""

import numpy as np

from .dsp import OVERSAMPLING


def simulate(inputs, ring_gain=7.5e6, centre=20e6, fs2=80e6,
             oversampling=OVERSAMPLING, dac_delay=2, state=0.0):
    """Bitstreams for an input given per fs2 interval, in DAC units.

    Returns y1 (DAC state in each interval), y2p, y2n (XOR bits).
    The comparator samples at each fs1 edge and the DAC follows
    `dac_delay` fs2 intervals later.
    """
    inputs = np.asarray(inputs, dtype=float)
    count = inputs.size
    y1 = np.empty(count)
    y2p = np.empty(count, dtype=int)
    y2n = np.empty(count, dtype=int)

    dac = 1.0
    pending = 1.0
    phase_p = 0.0
    phase_n = 0.25
    last_p = 0
    last_n = 0
    for m in range(count):
        # comparator at fs1 edges, DAC after the retiming delay
        if m % oversampling == 0:
            pending = 1.0 if state >= 0 else -1.0
        if m % oversampling == dac_delay % oversampling:
            dac = pending
        y1[m] = dac

        # linear state over the interval, rings integrate its mean
        slope = (inputs[m] - dac) / oversampling
        mean_state = state + slope / 2
        state += slope
        phase_p += (centre + ring_gain * mean_state) / fs2
        phase_n += (centre - ring_gain * mean_state) / fs2

        # DFF samples the square wave, XOR against the last sample
        sample_p = int(np.floor(2 * phase_p)) % 2
        sample_n = int(np.floor(2 * phase_n)) % 2
        y2p[m] = sample_p ^ last_p
        y2n[m] = sample_n ^ last_n
        last_p, last_n = sample_p, sample_n
    return y1, y2p, y2n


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
