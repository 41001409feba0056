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
