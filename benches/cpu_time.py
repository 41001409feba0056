#!/usr/bin/env python3
"""CPU time of a deck bench from its ngspice log."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fanmash import cputime     # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise SystemExit("not run by signoff: SIGNOFF_DIR unset")
    with open(os.path.join(run_dir, "run.log"), errors="replace") as handle:
        print(f"cpu_s = {cputime.analysis_seconds(handle.read()):.4g}")


if __name__ == "__main__":
    main()
