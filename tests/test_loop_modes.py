"""Loop margin in each switch configuration, and the worst of them, on a macromodel."""

import cmath
import math
import os
import re
import shutil

import pytest

import spice_case
from spice_case import deck_parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "loop_modes_macromodel.sp")
SCRIPTS = ["loop_mode.ctl", "switches.ctl", "loop_gain.ctl"]

PM_TOLERANCE_DEG = 0.3
FIRST = "* first configuration\nset mode = conversion\nset rst_on = 0\n"
SECOND = "* second configuration\nset mode = reset\nset rst_on = 1\n"


def case_text():
    with open(CASE) as handle:
        return handle.read()


def expected_margin(reset):
    """Phase margin of T(s) = A(s) Yf / (G + s Cp + Yf), Yf = sC, plus 1/rsw in reset."""
    p = deck_parameters(case_text())
    conductance = 1 / (p["rin"] + p["rsrc"]) + 1 / (p["rdac"] + 100)
    pole1 = 2 * math.pi * p["gbw"] / p["a0"]
    pole2 = 2 * math.pi * p["fp2"]

    def loop(frequency):
        s = 2j * math.pi * frequency
        gain = p["a0"] / ((1 + s / pole1) * (1 + s / pole2))
        feedback = s * p["cint"] + (1 / p["rsw"] if reset else 0)
        return gain * feedback / (conductance + s * (p["cwire"] + p["cgate"]) + feedback)

    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


def run(tmp_path, deck=None, script=None, old=None, new=None):
    """Run the case with the bench's scripts copied beside it, one of them edited."""
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in SCRIPTS:
        shutil.copy(os.path.join(ROOT, "benches", name), benches / name)
    if script:
        text = (benches / script).read_text()
        assert old in text, f"line not found in {script}: {old}"
        (benches / script).write_text(text.replace(old, new))
    result = spice_case.run_deck(tmp_path, deck or case_text())
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    print(f"  figures {figures}")
    return result.returncode, figures


def swapped():
    deck = case_text()
    assert FIRST in deck and SECOND in deck
    return deck.replace(FIRST, "@@").replace(SECOND, FIRST).replace("@@", SECOND)


def test_configurations_differ():
    conversion, reset = expected_margin(False), expected_margin(True)
    print(f"expected {conversion:.2f} deg in conversion, {reset:.2f} deg in reset")
    assert conversion - reset > 5


def test_each_configuration_has_known_margin(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["pm_conversion_deg"] - expected_margin(False)) < PM_TOLERANCE_DEG
    assert abs(figures["pm_reset_deg"] - expected_margin(True)) < PM_TOLERANCE_DEG


@pytest.mark.parametrize("order", ["conversion_first", "reset_first"])
def test_worst_is_reported_in_both_orders(tmp_path, order):
    deck = case_text() if order == "conversion_first" else swapped()
    code, figures = run(tmp_path, deck)
    assert code == 0
    assert abs(figures["pm_deg"] - expected_margin(True)) < PM_TOLERANCE_DEG


@pytest.mark.parametrize("order", ["conversion_first", "reset_first"])
def test_best_pick_is_caught(tmp_path, order):
    deck = case_text() if order == "conversion_first" else swapped()
    code, figures = run(tmp_path, deck, "loop_mode.ctl",
                        "if pm_deg < $pm_worst", "if pm_deg > $pm_worst")
    assert code != 0 or abs(figures.get("pm_deg", 0) - expected_margin(True)) > 5


def test_switch_left_open_is_caught(tmp_path):
    code, figures = run(tmp_path, None, "switches.ctl",
                        "let level = $rst_on*$supply", "let level = 0*$supply")
    assert code != 0 or abs(figures.get("pm_deg", 0) - expected_margin(True)) > 5


def test_failed_configuration_ends_run(tmp_path):
    deck = case_text().replace("set loop_stop = 1g", "set loop_stop = 1meg")
    code, figures = run(tmp_path, deck)
    assert code != 0
    assert "pm_deg" not in figures
