"""Binary trim search."""

import pytest

from fanmash import trim


def linear_counts(gain_at_mid, split_weight=0.5):
    """Level difference proportional to r = (75 + code) / 139 on each ring."""
    def measure(code_p, code_n):
        r_p = (75 + code_p) / 139
        r_n = (75 + code_n) / 139
        return round(trim.TARGET * gain_at_mid * (r_p + r_n) / 2)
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
    # c + 1 nearer than c, then c nearer than c + 1
    above = {(5, 5): 12200, (5, 6): 12250, (6, 6): 12290}
    below = {(5, 5): 12287, (5, 6): 12320, (6, 6): 12400}
    for table, expected in ((above, (6, 0)), (below, (5, 0))):
        def measure(p, n, table=table):
            if (p, n) in table:
                return table[(p, n)]
            return 0 if p < 5 else 20000
        code, split, _ = trim.search(measure)
        assert (code, split) == expected


def test_monotonic_direction():
    # a higher gain must end at a lower code
    low_code = codes_for(1.3)[0]
    high_code = codes_for(0.8)[0]
    assert low_code < high_code


def test_top_code_has_no_split():
    code, split, _ = trim.search(lambda p, n: 0)
    assert (code, split) == (127, 0)


def test_missing_count_fails():
    with pytest.raises(ValueError):
        trim.search(lambda p, n: None)
    with pytest.raises(ValueError):
        trim.search(lambda p, n: float("nan"))
