"""Bracketing trim search against the binary search."""

import numpy as np
import pytest

from fanmash import trim


def linear_counts(gain_at_mid):
    """Each ring's part proportional to r = (75 + code) / 139."""
    def measure(code_p, code_n):
        r_p = (75 + code_p) / 139
        r_n = (75 + code_n) / 139
        return (round(trim.TARGET * gain_at_mid * r_p / 2),
                round(trim.TARGET * gain_at_mid * r_n / 2))
    return measure


def codes_for(gain_at_mid):
    measure = linear_counts(gain_at_mid)
    return trim.search(measure)


@pytest.mark.parametrize("gain", [0.7, 0.85, 1.0, 1.2, 1.6])
def test_residual_within_quarter_step(gain):
    code, split, difference = codes_for(gain)
    error = difference / trim.TARGET - 1
    step = 1 / (75 + code)
    print(f"gain {gain}: code {code} split {split} error {100 * error:+.3f} %")
    assert abs(error) <= step / 4 + 1e-4


@pytest.mark.parametrize("fraction", [0.1, 0.3, 0.5, 0.7, 0.9])
def test_fractions_of_a_step(fraction):
    # target between codes 40 and 41 at several fractions
    exact = 40 + fraction
    gain = 139 / (75 + exact)
    code, split, _ = codes_for(gain)
    chosen = code + split / 2
    assert abs(chosen - exact) <= 0.25 + 1e-9


def test_nearest_picks_both_orders():
    # ring parts at codes 5 and 6: c + 1 nearer than c, then c nearer than c + 1
    above = ({5: 6100, 6: 6145}, {5: 6100, 6: 6145})
    below = ({5: 6143, 6: 6200}, {5: 6144, 6: 6200})
    for (ring_p, ring_n), expected in ((above, (6, 0)), (below, (5, 0))):
        def measure(p, n, ring_p=ring_p, ring_n=ring_n):
            return (ring_p.get(p, 0 if p < 5 else 10000), ring_n.get(n, 0 if n < 5 else 10000))
        code, split, _ = trim.search(measure)
        assert (code, split) == expected


def test_half_step_from_crossed_trials():
    # ring P at 5 and ring N at 6 lands nearest the target
    ring_p = {5: 6120, 6: 6170}
    ring_n = {5: 6120, 6: 6170}

    def measure(p, n):
        return (ring_p.get(p, 0 if p < 5 else 10000), ring_n.get(n, 0 if n < 5 else 10000))

    code, split, difference = trim.search(measure)
    assert (code, split, difference) == (5, 1, 12290)


def test_monotonic_direction():
    # a higher gain must end at a lower code
    low_code = codes_for(1.3)[0]
    high_code = codes_for(0.8)[0]
    assert low_code < high_code


def test_top_code_has_no_split():
    code, split, _ = trim.search(lambda p, n: (0, 0))
    assert (code, split) == (127, 0)


def test_missing_count_fails():
    with pytest.raises(ValueError):
        trim.search(lambda p, n: None)
    with pytest.raises(ValueError):
        trim.search(lambda p, n: (float("nan"), 100))
    with pytest.raises(ValueError):
        trim.search(lambda p, n: (100,))


def binary_code(count, bits=trim.BITS, target=trim.TARGET):
    """Reference: seven trials from the MSB down, bit kept at or below the target."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if count(trial) <= target:
            code = trial
    return code


def monotone_curves(number, seed=20261221):
    """Rising count curves over the 128 codes, with flats, jumps and both range ends."""
    rng = np.random.default_rng(seed)
    for index in range(number):
        kind = index % 4
        if kind == 0:
            # near the design line, with some bow
            start = rng.uniform(0.3, 1.4) * trim.TARGET
            slope = start / rng.uniform(40, 110)
            codes = np.arange(128)
            curve = start + slope * codes + rng.uniform(-3, 3) * codes ** 2 / 128
            curve = np.maximum.accumulate(np.round(curve))
        elif kind == 1:
            # random steps, some of them zero
            steps = rng.integers(0, 400, 128) * (rng.random(128) < 0.7)
            curve = rng.uniform(0.2, 1.2) * trim.TARGET + np.cumsum(steps)
        elif kind == 2:
            # one large jump somewhere
            curve = np.cumsum(rng.integers(0, 60, 128)) + rng.uniform(0.5, 0.9) * trim.TARGET
            curve[rng.integers(1, 128):] += rng.integers(500, 6000)
        else:
            # whole curve above or below the target
            level = trim.TARGET * (1.2 if rng.random() < 0.5 else 0.3)
            curve = level + np.cumsum(rng.integers(0, 20, 128))
        yield [int(value) for value in curve]


def test_bracketing_returns_binary_code():
    differing = []
    trials = []
    for index, curve in enumerate(monotone_curves(2000)):
        calls = []

        def count(code, curve=curve, calls=calls):
            calls.append(code)
            return curve[code]

        found = trim.bracket(count)
        expected = binary_code(lambda c, curve=curve: curve[c])
        if found != expected:
            differing.append((index, expected, found))
        trials.append(len(set(calls)))
    print(f"trials per bracket: median {np.median(trials):.0f}, largest {max(trials)}")
    assert not differing, f"curves where the codes differ (curve, binary, bracketing): {differing}"


def test_search_keeps_a_neighbour_of_the_bracket():
    for curve in monotone_curves(200, seed=7):
        def measure(code_p, code_n, curve=curve):
            return curve[code_p] / 2, curve[code_n] / 2

        code, split, _ = trim.search(measure)
        base = binary_code(lambda c, curve=curve: curve[c])
        assert (code, split) in ((base, 0), (base, 1), (base + 1, 0))


def trials_on_line(fixed, gain):
    """Trials when each ring's part follows r = (fixed + code) / 86 at this gain."""
    calls = []

    def measure(code_p, code_n):
        calls.append(1)
        scale = trim.TARGET * gain / (2 * (fixed + 38))
        return round(scale * (fixed + code_p)), round(scale * (fixed + code_n))

    trim.search(measure)
    return len(calls)


def test_search_is_short_near_the_prediction():
    # counts as if the fixed part were 32.1 to 32.3 units, as on the extracted
    # core at the three CI corners: the crossed pair after the first trial
    # closes the bracket in most cases, and one more trial always does
    counts = [trials_on_line(fixed, gain) for fixed in np.arange(32.1, 32.31, 0.05)
              for gain in np.linspace(0.45, 1.9, 30)]
    print(f"trials: {np.bincount(counts)[3:]} for 3 and 4")
    assert max(counts) <= 4
    assert np.mean(np.array(counts) == 3) >= 0.8


def test_search_is_short_over_the_seen_spread():
    # 31.6 to 32.7 units, the spread seen under mismatch and at the crossings
    counts = [trials_on_line(fixed, gain) for fixed in np.arange(31.6, 32.75, 0.1)
              for gain in np.linspace(0.45, 1.9, 30)]
    print(f"trials: {np.bincount(counts)[3:]} for 3, 4 and 5")
    assert max(counts) <= 5
    assert np.median(counts) == 3


def test_first_trial_is_lowest_gain():
    calls = []

    def measure(code_p, code_n):
        calls.append((code_p, code_n))
        return 50 * (75 + code_p), 50 * (75 + code_n)

    code, _, _ = trim.search(measure)
    assert calls[0] == (0, 0)
    assert max(p for p, _ in calls) <= code + 1


def test_predicted_code_known():
    # 32.3 * 12288 / 4500 - 32.3 = 55.9
    assert trim.predicted_code(0, 4500) == 55
    # a count above the target still moves up by one, a tiny one stops at the top
    assert trim.predicted_code(0, 13000) == 1
    assert trim.predicted_code(0, 100) == 127
    assert trim.predicted_code(20, 4500) == 110


@pytest.mark.parametrize("gain", [0.7, 1.0, 1.6])
def test_second_trial_is_the_prediction(gain):
    trials = []
    measure = linear_counts(gain)

    def recorded(code_p, code_n):
        trials.append((code_p, code_n))
        return measure(code_p, code_n)

    trim.search(recorded)
    first = sum(measure(0, 0))
    predicted = trim.predicted_code(0, first)
    print(f"gain {gain}: count at code 0 {first}, trials {trials}")
    assert trials[0] == (0, 0)
    assert trials[1] == (predicted, predicted + 1)
