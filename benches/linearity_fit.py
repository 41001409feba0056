#!/usr/bin/env python3
"""Straight-line deviation of the ring frequencies."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fanmash import figures, measure    # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise SystemExit("not run by signoff: SIGNOFF_DIR unset")
    with open(os.path.join(run_dir, "run.log")) as handle:
        printed = figures.parse(handle.read())

    inputs = figures.series(printed, "vin")
    ring_p = figures.series(printed, "fp")
    ring_n = figures.series(printed, "fn")
    if not (len(inputs) == len(ring_p) == len(ring_n)):
        raise SystemExit("input and frequency points differ in number")

    # each ring alone, and the difference that the recombination uses
    deviation_p = measure.line_deviation_pct_span(inputs, ring_p)
    deviation_n = measure.line_deviation_pct_span(inputs, ring_n)
    difference = [p - n for p, n in zip(ring_p, ring_n)]
    print(f"deviation_p_pct_span = {deviation_p:.4g}")
    print(f"deviation_n_pct_span = {deviation_n:.4g}")
    print(f"deviation_diff_pct_span = {measure.line_deviation_pct_span(inputs, difference):.4g}")
    print(f"deviation_pct_span = {max(deviation_p, deviation_n):.4g}")


if __name__ == "__main__":
    main()
