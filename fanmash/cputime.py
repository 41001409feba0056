"""CPU time that ngspice and the benches report."""

import os
import re

_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
_FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def analysis_seconds(log_text):
    """Sum of ngspice's analysis times in one run's log.

    ngspice's total counts from the last reset of the circuit, so a deck
    prints it once at its end, or once after each run where it resets.
    """
    values = [float(value) for value in _ANALYSIS.findall(log_text)]
    if not values:
        raise ValueError("no 'Total analysis time' line in the log")
    return sum(values)


def bench_seconds(log_text):
    """CPU time of one bench run: its own cpu_s figure, else ngspice's."""
    figures = _FIGURE.findall(log_text)
    if len(figures) > 1:
        raise ValueError("cpu_s printed more than once")
    if figures:
        return float(figures[0])
    return analysis_seconds(log_text)


def runs(folder):
    """(where, seconds) for every bench log below a sign-off folder.

    A deck bench leaves run.log and a command bench command.log.
    """
    found = []
    for root, _, files in os.walk(folder):
        logs = [name for name in ("command.log", "run.log") if name in files]
        if not logs:
            continue
        with open(os.path.join(root, logs[0]), errors="replace") as handle:
            text = handle.read()
        where = os.path.relpath(root, folder)
        found.append((where, bench_seconds(text)))
    return sorted(found)
