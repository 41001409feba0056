"""Bracketing trim search with the split half step."""

import math

BITS = 7
TARGET = 12288          # 2 * G2 * 16384 counts between levels A and B
# The trim's design is r = (32 + code) / 86. On the extracted core the counts
# rise from code 0 as if the fixed part were 31.7 to 32.6 units (code 0
# against the kept code in the searches of the runs of 21 December 2026), so
# a prediction with 32 put the first crossed pair one code low in most of
# them and cost a trial. The constant only steers the search: any value
# returns the same code, and only the number of trials changes.
PREDICTION_FIXED_UNITS = 32.3


def search(measure, bits=BITS, target=TARGET, fixed=PREDICTION_FIXED_UNITS):
    """Run the calibration sequence on counted level differences, ring by ring.

    measure(code_p, code_n) runs one trial with ring P at code_p and ring N
    at code_n and returns each ring's part of C_A - C_B: (A_P - B_P, B_N - A_N).
    Each ring's part depends on its own code alone, so a setting whose two
    parts were counted in different trials needs no trial of its own.
    Returns (trim, split, difference) for the kept setting, where ring N runs
    at trim + split.

    The code kept before the split is the largest c with C(c) <= target
    (0 when none is), which is what the binary search from the MSB down
    returns wherever C rises with the code. Trials start at code 0, the
    lowest gain, so no trial runs a ring faster than the target needs by
    more than the prediction's error.
    """
    top = (1 << bits) - 1
    ring_p = {}
    ring_n = {}

    def run(code_p, code_n):
        parts = measure(code_p, code_n)
        if parts is None or len(parts) != 2:
            raise ValueError(f"no count at codes {(code_p, code_n)}")
        for value in parts:
            if value is None or value != value:
                raise ValueError(f"no count at codes {(code_p, code_n)}")
        ring_p.setdefault(code_p, parts[0])
        ring_n.setdefault(code_n, parts[1])

    def count(code):
        if code not in ring_p or code not in ring_n:
            known = [c for c in (code - 1, code + 1) if c in ring_p and c in ring_n]
            # the first trial only predicts, so it runs both rings at code 0
            if not ring_p or known or code == top or (code in ring_p) != (code in ring_n):
                run(code, code)
            else:
                # cross the rings over c and c + 1, which also counts the half step
                run(code, code + 1)
                run(code + 1, code)
        return ring_p[code] + ring_n[code]

    code = bracket(count, bits, target, fixed)

    # nearest of c, c + 1/2 and c + 1
    candidates = [(code, 0)]
    if code < top:
        count(code + 1)
        candidates += [(code, 1), (code + 1, 0)]

    def difference(setting):
        trim, split = setting
        return ring_p[trim] + ring_n[trim + split]

    best = min(candidates, key=lambda c: (abs(difference(c) - target), c[0] + c[1] / 2))
    return best[0], best[1], difference(best)


def bracket(count, bits=BITS, target=TARGET, fixed=PREDICTION_FIXED_UNITS):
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
        return predicted_code(low, c_low, target, fixed, top)

    # secant between the bracket's ends
    c_high = count(high)
    guess = low + (target - c_low) * (high - low) / (c_high - c_low)
    return int(min(max(math.floor(guess), low + 1), high - 1))


def predicted_code(low, c_low, target=TARGET, fixed=PREDICTION_FIXED_UNITS, top=(1 << BITS) - 1):
    """Next code above low from its count alone, taking the gain as proportional to fixed + code."""
    guess = (fixed + low) * target / max(c_low, 1) - fixed
    return int(min(max(math.floor(guess), low + 1), top))
