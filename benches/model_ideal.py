#!/usr/bin/env python3
"""Ideal fs2/fs1 sweep of the model."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fanmash import model                  # noqa: E402
from fanmash.ngspice import progress      # noqa: E402


def main():
    started = time.process_time()
    figures = {}
    for a in (1, 2):
        measured = []
        expected = []
        for ratio in model.SWEEP_RATIOS:
            value, closed = model.sweep_point(ratio, a)
            progress(f"a {a}, fs2/fs1 {ratio}: model {value:.2f} dB, closed form {closed:.2f} dB")
            figures[f"sndr_a{a}_r{ratio}_db"] = value
            figures[f"closed_a{a}_r{ratio}_db"] = closed
            measured.append(value)
            expected.append(closed)

        # slopes over the same points
        slope = model.slope_db_per_decade(model.SWEEP_RATIOS, measured)
        closed_slope = model.slope_db_per_decade(model.SWEEP_RATIOS, expected)
        figures[f"slope_a{a}_db_dec"] = slope
        figures[f"closed_slope_a{a}_db_dec"] = closed_slope
        figures[f"slope_error_a{a}_db_dec"] = slope - closed_slope

    figures["cpu_s"] = time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
