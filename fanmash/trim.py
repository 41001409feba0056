"""Bracketing trim search with the split half step."""

import math

BITS = 7
TARGET = 12288          # 2 * G2 * 16384 counts between levels A and B
FIXED_UNITS = 48        # r = (48 + code) / 86; used only to predict the first bracket


def search(measure, bits=BITS, target=TARGET, fixed=FIXED_UNITS):
    """Run the calibration sequence on counted level differences.

    measure(code_p, code_n) returns C_A - C_B with ring P at code_p and
    ring N at code_n. Returns (trim, split, difference) for the kept
    setting, where ring N runs at trim + split.

    The code kept before the split is the largest c with C(c) <= target
    (0 when none is), which is what the binary search from the MSB down
    returns wherever C rises with the code. Trials start at code 0, the
    lowest gain, so no trial runs a ring faster than the target needs by
    more than the prediction's error.
    """
    seen = {}

    def difference(code_p, code_n):
        key = (code_p, code_n)
        if key not in seen:
            value = measure(code_p, code_n)
            if value is None or value != value:
                raise ValueError(f"no count at codes {key}")
            seen[key] = value
        return seen[key]

    code = bracket(lambda c: difference(c, c), bits, target, fixed)

    # nearest of c, c + 1/2 and c + 1
    top = (1 << bits) - 1
    candidates = [(code, 0)]
    if code < top:
        candidates += [(code, 1), (code + 1, 0)]
    best = min(candidates,
               key=lambda c: (abs(difference(c[0], c[0] + c[1]) - target), c[0] + c[1] / 2))
    trim, split = best
    return trim, split, difference(trim, trim + split)


def bracket(count, bits=BITS, target=TARGET, fixed=FIXED_UNITS):
    """Largest code whose count is at or below the target, from code 0 up.

    count(code) is C_A - C_B with both rings at the code. Each trial lies
    strictly inside the bracket known so far, so the search ends.
    """
    top = (1 << bits) - 1
    low = None      # largest code known at or below the target
    high = None     # smallest code known above it
    code = 0
    while True:
        value = count(code)
        if value <= target:
            low = code if low is None else max(low, code)
        else:
            high = code if high is None else min(high, code)

        # bracket closed, or the range ends
        if high == 0:
            return 0
        if low == top:
            return top
        if high is not None and high == low + 1:
            return low
        code = _next_trial(count, low, high, target, fixed, top)


def _next_trial(count, low, high, target, fixed, top):
    """Predicted code, strictly inside the open bracket."""
    c_low = count(low)
    if high is None:
        # gain proportional to fixed + code from the one point below target
        guess = (fixed + low) * target / max(c_low, 1) - fixed
        upper = top
    else:
        # secant between the bracket's ends
        c_high = count(high)
        guess = low + (target - c_low) * (high - low) / (c_high - c_low)
        upper = high - 1
    return int(min(max(math.floor(guess), low + 1), upper))
