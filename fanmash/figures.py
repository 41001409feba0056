"""Figures that a bench printed as 'name = number'."""

import re

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse(text):
    """Every 'name = number' line; a name printed twice or a bad number fails."""
    figures = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}: not a number: {value!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = number
    return figures


def series(figures, prefix):
    """Values prefix_0, prefix_1, ... in order; a gap fails."""
    keys = [key for key in figures if re.fullmatch(rf"{prefix}_\d+", key)]
    if not keys:
        raise ValueError(f"no {prefix}_N figures")
    indices = sorted(int(key.rsplit("_", 1)[1]) for key in keys)
    if indices != list(range(len(indices))):
        raise ValueError(f"{prefix}: indices {indices} have a gap")
    return [figures[f"{prefix}_{index}"] for index in indices]
