#!/usr/bin/env python3
"""CPU time of every bench run in a sign-off folder."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fanmash import cputime     # noqa: E402


def main():
    folders = sys.argv[1:]
    if not folders:
        raise SystemExit("usage: cpu_report.py SIGNOFF_FOLDER ...")
    total = 0.0
    for folder in folders:
        found = cputime.runs(folder)
        if not found:
            raise SystemExit(f"no bench run under {folder}")
        print(f"CPU time of each bench run under {folder}:")
        for where, seconds in found:
            print(f"  {where:<48} {seconds:9.1f} s")
            total += seconds
    longest = max(seconds for folder in folders for _, seconds in cputime.runs(folder))
    print(f"CPU time of all bench runs: {total:.0f} s; longest run: {longest:.0f} s")


if __name__ == "__main__":
    main()
