"""Binary trim search with the split half step."""

BITS = 7
TARGET = 12288          # 2 * G2 * 16384 counts between levels A and B


def search(measure, bits=BITS, target=TARGET):
    """Run the calibration sequence on counted level differences.

    measure(code_p, code_n) returns C_A - C_B with ring P at code_p and
    ring N at code_n. Returns (trim, split, difference) for the kept
    setting, where ring N runs at trim + split.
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

    # seven trials from the MSB down
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if difference(trial, trial) <= target:
            code = trial

    # nearest of c, c + 1/2 and c + 1
    top = (1 << bits) - 1
    candidates = [(code, 0)]
    if code < top:
        candidates += [(code, 1), (code + 1, 0)]
    best = min(candidates,
               key=lambda c: (abs(difference(c[0], c[0] + c[1]) - target), c[0] + c[1] / 2))
    trim, split = best
    return trim, split, difference(trim, trim + split)
