"""Known-answer cases run through ngspice with a bench's own measurement lines."""

import os
import re
import subprocess

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?", text.lower())
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(deck):
    """Plain numeric .param values of a deck's text."""
    values = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{]+)", line):
                values[name] = spice_number(value)
    return values


def run_case(tmp_path, case, script, script_text, deck_edit=None):
    """Run a case with the given measurement script; return the exit code, figures and deck.

    The case sources benches/NAME.ctl, which is swapped for script_text written under
    tmp_path, so a test can run the bench's lines or a mutated copy of them.
    """
    script_copy = tmp_path / os.path.basename(script)
    script_copy.write_text(script_text)
    with open(case) as handle:
        deck = handle.read()
    source_line = f"source benches/{os.path.basename(script)}"
    assert source_line in deck
    deck = deck.replace(source_line, f"source {script_copy}")
    if deck_edit:
        deck = deck_edit(deck)
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    print(f"  exit {result.returncode}, figures {figures}")
    return result.returncode, figures, deck


def run_deck(tmp_path, deck):
    """Run a case deck as it stands in tmp_path; return ngspice's result."""
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    print(f"  ngspice exit {result.returncode}")
    return result
