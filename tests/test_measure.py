"""Edges, frequency, sampled bits and line deviation."""

import numpy as np
import pytest

from fanmash import measure


def square(frequency, duration=2e-6, step=1e-11, delay=0.0):
    time = np.arange(0, duration, step)
    values = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * frequency * (time - delay)))
    return time, values


@pytest.mark.parametrize("frequency", [7e6, 20e6, 33e6])
def test_frequency_known(frequency):
    time, values = square(frequency)
    measured = measure.frequency(time, values, 0.9, 0.2e-6, 1.8e-6)
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_frequency_needs_edges():
    time, values = square(1e6)
    with pytest.raises(ValueError):
        measure.frequency(time, values, 0.9, 0.1e-6, 0.6e-6)


def test_rising_not_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.rising_edges(time, values, 0.5), [0.5, 2.5])


def test_sample_bits_and_range():
    time = np.array([0.0, 1.0, 1.001, 2.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert list(measure.sample_bits(time, values, 0.9, [0.5, 1.5])) == [0, 1]
    with pytest.raises(ValueError):
        measure.sample_bits(time, values, 0.9, [2.5])


def test_counts_scale():
    assert measure.counts_in_window(20e6) == 8192
    assert measure.counts_in_window(40e6 - 1) == 16384
    for bad in (0.0, -1e6, float("nan"), 41e6):
        with pytest.raises(ValueError):
            measure.counts_in_window(bad)


def test_line_deviation_known():
    inputs = np.linspace(-1, 1, 9)
    straight = 3 * inputs + 2
    assert measure.line_deviation_pct_span(inputs, straight) == pytest.approx(0, abs=1e-9)
    bowed = straight + 0.06 * inputs ** 2
    # a parabola of height h over the span leaves h/2 at ends and centre
    deviation = measure.line_deviation_pct_span(inputs, bowed)
    assert 0.4 < deviation < 0.7
    assert measure.line_deviation_pct_span(inputs, -bowed) == pytest.approx(deviation)
    assert measure.line_deviation_pct_span(inputs, 2 * bowed) == pytest.approx(deviation)


def test_line_deviation_garbled():
    with pytest.raises(ValueError):
        measure.line_deviation_pct_span([0, 1], [0, 1])
    with pytest.raises(ValueError):
        measure.line_deviation_pct_span([0, 1, 2], [0, float("nan"), 2])
    with pytest.raises(ValueError):
        measure.line_deviation_pct_span([0, 1, 2], [1, 1, 1])


def test_settle_time_known():
    time = np.linspace(0, 10, 1001)
    values = 1 - np.exp(-time)
    # exp(-t) < 0.02 after t = 3.912
    assert measure.settle_time(time, values, 1.0, 0.02) == pytest.approx(3.92, abs=0.011)
    assert measure.settle_time(time, -values, -1.0, 0.02) == pytest.approx(3.92, abs=0.011)
    with pytest.raises(ValueError):
        measure.settle_time(time, values, 2.0, 0.02)


def test_running_since():
    edges = np.array([0.0, 5.0, 10.0, 10.05, 10.1, 10.15, 10.2])
    assert measure.running_since(edges, 0.1, 10.25) == pytest.approx(10.0)
    assert measure.running_since(edges[2:], 0.1, 10.25) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        measure.running_since(edges, 0.1, 12.0)
    with pytest.raises(ValueError):
        measure.running_since(edges[:1], 0.1, 0.05)


def pulses(period, high, duration=2e-6, step=1e-11):
    """Rail-to-rail pulse train with a given high time."""
    time = np.arange(0, duration, step)
    values = np.where(np.mod(time, period) < high, 1.8, 0.0)
    return time, values


@pytest.mark.parametrize("high, shortest", [(10e-9, 10e-9), (30e-9, 10e-9), (20e-9, 20e-9)])
def test_shortest_phase_known(high, shortest):
    # a 40 ns period: 10 ns high gives 10 ns, 30 ns high leaves 10 ns low
    time, values = pulses(40e-9, high)
    measured = measure.shortest_phase(time, values, 0.9, 0.1e-6, 1.9e-6)
    assert measured == pytest.approx(shortest, abs=2e-11)


def test_shortest_phase_not_halved_or_doubled():
    time, values = square(20e6)
    measured = measure.shortest_phase(time, values, 0.9, 0.1e-6, 1.9e-6)
    assert measured == pytest.approx(25e-9, abs=2e-11)


def test_shortest_phase_needs_crossings():
    time, values = pulses(1e-6, 0.5e-6)
    with pytest.raises(ValueError):
        measure.shortest_phase(time, values, 0.9, 0.1e-6, 0.4e-6)


def test_shortest_phase_garbled():
    time, values = pulses(40e-9, 10e-9)
    values[100] = np.nan
    with pytest.raises(ValueError):
        measure.shortest_phase(time, values, 0.9, 0.1e-6, 1.9e-6)


def xor_stream(time, values, instants):
    """What a DFF and XOR give: the change of the sampled level in each interval."""
    levels = measure.sample_bits(time, values, 0.9, instants)
    return np.abs(np.diff(levels))


def test_missed_edges_none_when_phases_are_long():
    # 20 MHz sampled at 80 MHz: 72 crossings in 1.8 us, every one in the stream
    time, values = square(20e6)
    instants = 0.1e-6 + 3e-9 + np.arange(145) * 12.5e-9
    bits = xor_stream(time, values, instants)
    assert np.sum(bits) == 72
    assert measure.missed_edges(time, values, 0.9, instants, bits) == 0


def test_missed_edges_counts_short_phases():
    # 10 ns high in 40 ns, sampled every 12.5 ns: some pulses fall between samples
    time, values = pulses(40e-9, 10e-9)
    instants = 0.1e-6 + 3e-9 + np.arange(145) * 12.5e-9
    bits = xor_stream(time, values, instants)
    missed = measure.missed_edges(time, values, 0.9, instants, bits)
    hidden = 0
    for start in np.arange(0, 2e-6, 40e-9):
        # a pulse with no sampling instant inside it hides both of its edges
        if start > instants[0] and start + 10e-9 <= instants[-1]:
            hidden += 2 * (not np.any((instants >= start) & (instants < start + 10e-9)))
    assert hidden > 0
    assert missed == hidden


def test_missed_edges_garbled():
    time, values = square(20e6)
    instants = 0.1e-6 + 3e-9 + np.arange(145) * 12.5e-9
    bits = xor_stream(time, values, instants)
    with pytest.raises(ValueError):
        measure.missed_edges(time, values, 0.9, instants, bits[:-1])
    with pytest.raises(ValueError):
        measure.missed_edges(time, values, 0.9, instants, 2 * bits)
    with pytest.raises(ValueError):
        measure.missed_edges(time, values, 0.9, instants[::-1], bits)
    values = values.copy()
    values[50] = np.nan
    with pytest.raises(ValueError):
        measure.missed_edges(time, values, 0.9, instants, bits)


def test_missed_edges_stopped_ring_fails():
    # a flat output has no crossing and its XOR stream no one: that must not read as 0 missed
    time = np.arange(0, 2e-6, 1e-11)
    values = np.zeros_like(time)
    instants = 0.1e-6 + 3e-9 + np.arange(145) * 12.5e-9
    with pytest.raises(ValueError):
        measure.missed_edges(time, values, 0.9, instants, np.zeros(144))


RING_CENTRE = 20e6
# 7.5 MHz per state unit of 0.4 V
RING_GAIN = 7.5e6 / 0.4


def held_level(time, start=500e-9, ramp=100e-9, level=0.4, offset=3e-3):
    """Reset offset, one fs1 period of ramp, then a ringing approach to the level."""
    rising = np.clip((time - start) / ramp, 0, 1) * level
    after = np.maximum(time - start - ramp, 0)
    ringing = 0.03 * level * np.exp(-after / 15e-9) * np.sin(2 * np.pi * after / 40e-9)
    return offset + rising + np.where(time > start + ramp, ringing, 0.0)


def ring_edges(time, state, gain, delay, centre=RING_CENTRE, pole=0.0):
    """Rising edges of a ring whose frequency is centre + gain * state(t - delay).

    With a pole, the delayed state passes a first-order low-pass of that time constant.
    """
    fine = np.arange(time[0] - 200e-9, time[-1], 1e-11)
    delayed = np.interp(fine - delay, time, state)
    if pole:
        weight = 1 - np.exp(-1e-11 / pole)
        for index in range(1, delayed.size):
            delayed[index] = delayed[index - 1] + weight * (delayed[index] - delayed[index - 1])
    phase = centre * (fine - fine[0]) + gain * np.concatenate(
        [[0.0], np.cumsum(np.diff(fine) * (delayed[1:] + delayed[:-1]) / 2)])
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    edges = np.interp(whole, phase, fine)
    return edges[edges >= time[0]]


def lag_case(gain, delay, duration=1.2e-6):
    time = np.arange(0, duration, 1e-10)
    state = held_level(time)
    return time, state, ring_edges(time, state, gain, delay)


@pytest.mark.parametrize("gain", [RING_GAIN, -RING_GAIN], ids=["ring_p", "ring_n"])
@pytest.mark.parametrize("delay", [0.0, 20e-9, 33e-9])
def test_phase_delay_known(gain, delay):
    time, state, edges = lag_case(gain, delay)
    tau, k, residual = measure.phase_delay(time, state, edges)
    print(f"  delay {delay * 1e9:.1f} ns, gain {gain:+.4g}: {tau * 1e9:.3f} ns, "
          f"k {k:+.4g}, residual {residual:.2e}")
    assert tau == pytest.approx(delay, abs=0.3e-9)
    assert k == pytest.approx(gain, rel=0.01)
    assert residual < 1e-3


def test_phase_delay_negative():
    # a ring that leads its state reads a negative delay, not its magnitude
    time, state, edges = lag_case(RING_GAIN, -8e-9)
    tau, _, _ = measure.phase_delay(time, state, edges)
    assert tau == pytest.approx(-8e-9, abs=0.3e-9)


def test_phase_delay_not_halved_or_doubled():
    time, state, short = lag_case(-RING_GAIN, 16.5e-9)
    _, _, long = lag_case(-RING_GAIN, 33e-9)
    tau_short, _, _ = measure.phase_delay(time, state, short)
    tau_long, _, _ = measure.phase_delay(time, state, long)
    assert tau_short == pytest.approx(16.5e-9, abs=0.3e-9)
    assert tau_long == pytest.approx(33e-9, abs=0.3e-9)


def test_phase_delay_with_edge_jitter():
    time, state, edges = lag_case(RING_GAIN, 33e-9)
    jittered = edges + np.random.default_rng(7).normal(0, 20e-12, edges.size)
    tau, _, residual = measure.phase_delay(time, state, jittered)
    assert tau == pytest.approx(33e-9, abs=0.3e-9)
    # 20 ps at 20 MHz is 4e-4 of a period
    assert 2e-4 < residual < 8e-4


def test_phase_delay_garbled():
    time, state, edges = lag_case(RING_GAIN, 20e-9)
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges[-7:])
    bad = state.copy()
    bad[300] = np.nan
    with pytest.raises(ValueError):
        measure.phase_delay(time, bad, edges)
    bad = edges.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, bad)
    shuffled = time.copy()
    shuffled[[100, 101]] = shuffled[[101, 100]]
    with pytest.raises(ValueError):
        measure.phase_delay(shuffled, state, edges)
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges[::-1])


def test_phase_delay_flat_state_fails():
    time = np.arange(0, 1.2e-6, 1e-10)
    state = np.full_like(time, 0.2)
    edges = ring_edges(time, state, RING_GAIN, 20e-9)
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges)


def test_phase_delay_outside_range_fails():
    time, state, edges = lag_case(RING_GAIN, 60e-9)
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges, low=-10e-9, high=40e-9)


@pytest.mark.parametrize("gain", [RING_GAIN, -RING_GAIN], ids=["ring_p", "ring_n"])
def test_phase_delay_skipping_the_step_gives_mean_delay(gain):
    # 10 ns of delay and a 25 ns pole delay the phase by 35 ns once settled
    time = np.arange(0, 1.6e-6, 1e-10)
    state = held_level(time)
    edges = ring_edges(time, state, gain, 10e-9, pole=25e-9)
    tau, k, residual = measure.phase_delay(time, state, edges, skip=(500e-9, 800e-9))
    whole, _, whole_residual = measure.phase_delay(time, state, edges)
    print(f"  skipped {tau * 1e9:.3f} ns, residual {residual:.2e}; "
          f"whole {whole * 1e9:.3f} ns, residual {whole_residual:.2e}")
    assert tau == pytest.approx(35e-9, abs=0.3e-9)
    assert k == pytest.approx(gain, rel=0.01)
    assert residual < 2e-4 < whole_residual


def test_phase_delay_skip_needs_edges_either_side():
    time, state, edges = lag_case(RING_GAIN, 20e-9)
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges, skip=(500e-9, 1.1e-6))
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges, skip=(0, 600e-9))
    with pytest.raises(ValueError):
        measure.phase_delay(time, state, edges, skip=(600e-9, 500e-9))


def test_crossing_rate_of_a_square_wave():
    time = np.linspace(0, 1e-6, 200001)
    values = np.sign(np.sin(2 * np.pi * 20e6 * time + 0.3))
    # two crossings a period, whatever the window's phase
    for start, stop in ((0.1e-6, 0.9e-6), (0.1234e-6, 0.8765e-6)):
        rate = measure.crossing_rate(time, values, 0.0, start, stop)
        assert rate == pytest.approx(40e6, rel=1e-3)


def test_crossing_rate_follows_a_faster_wave():
    time = np.linspace(0, 1e-6, 200001)
    slow = np.sign(np.sin(2 * np.pi * 10e6 * time + 0.3))
    fast = np.sign(np.sin(2 * np.pi * 20e6 * time + 0.3))
    assert (measure.crossing_rate(time, fast, 0.0, 0.1e-6, 0.9e-6)
            == pytest.approx(2 * measure.crossing_rate(time, slow, 0.0, 0.1e-6, 0.9e-6), rel=2e-3))


def test_crossing_rate_needs_crossings_around_the_window():
    time = np.linspace(0, 1e-6, 20001)
    values = np.sign(np.sin(2 * np.pi * 20e6 * time + 0.3))
    with pytest.raises(ValueError):
        measure.crossing_rate(time, values, 0.0, 0.0, 0.9e-6)
    with pytest.raises(ValueError):
        measure.crossing_rate(time, np.ones_like(time), 0.0, 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError):
        measure.crossing_rate(time, values, 0.0, 0.5e-6, 0.4e-6)
