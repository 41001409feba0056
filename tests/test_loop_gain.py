"""Loop-gain lines of the OTA bench against a macromodel with a known margin."""

import cmath
import math
import os

import pytest

import spice_case
from spice_case import deck_parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "loop_gain_macromodel.sp")
SCRIPT = os.path.join(ROOT, "benches", "loop_gain.ctl")

PM_TOLERANCE_DEG = 0.3
UGF_TOLERANCE = 0.01
def case_parameters():
    """Plain numeric .param values of the case deck."""
    with open(CASE) as handle:
        return deck_parameters(handle.read())


def expected_loop():
    """Crossing and phase margin of the macromodel's loop gain, from its transfer function.

    T(s) = A(s) s C / (G + s (C + Cwire + Cgate)) with the two-pole A(s), because the
    output is ideal and the gate capacitance loads the summing node.
    """
    p = case_parameters()
    conductance = 1 / (p["rin"] + p["rsrc"]) + 1 / (p["rdac"] + p["rsw"])
    pole1 = 2 * math.pi * p["gbw"] / p["a0"]
    pole2 = 2 * math.pi * p["fp2"]

    def loop(frequency):
        s = 2j * math.pi * frequency
        gain = p["a0"] / ((1 + s / pole1) * (1 + s / pole2))
        return gain * s * p["cint"] / (conductance + s * (p["cint"] + p["cwire"] + p["cgate"]))

    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low))), 20 * math.log10(p["a0"])


def run_case(tmp_path, script_text, deck_edit=None):
    """Run the case with the given loop-gain script; return the exit code and figures."""
    returncode, figures, _ = spice_case.run_case(tmp_path, CASE, SCRIPT, script_text, deck_edit)
    return returncode, figures


def agrees(returncode, figures):
    """True when the run ended cleanly and matches the transfer function."""
    ugf, margin, gain_db = expected_loop()
    if returncode != 0 or not {"pm_deg", "ugf_mhz", "dc_gain_db"} <= figures.keys():
        return False
    return (abs(figures["pm_deg"] - margin) < PM_TOLERANCE_DEG
            and abs(figures["ugf_mhz"] * 1e6 / ugf - 1) < UGF_TOLERANCE
            and abs(figures["dc_gain_db"] - gain_db) < 0.1)


def mutated(old, new):
    with open(SCRIPT) as handle:
        text = handle.read()
    assert old in text, f"line not found in {SCRIPT}: {old}"
    return text.replace(old, new)


def test_expected_margin_is_meaningful():
    ugf, margin, _ = expected_loop()
    print(f"expected crossing {ugf / 1e6:.3f} MHz, margin {margin:.2f} deg")
    assert 40 < margin < 80
    assert 10e6 < ugf < 40e6


def test_bench_lines_give_known_margin(tmp_path):
    with open(SCRIPT) as handle:
        returncode, figures = run_case(tmp_path, handle.read())
    ugf, margin, _ = expected_loop()
    print(f"expected {margin:.3f} deg at {ugf / 1e6:.4f} MHz")
    assert returncode == 0
    assert agrees(returncode, figures)


@pytest.mark.parametrize("old, new", [
    ("let ti = ir/(1 - ir)", "let ti = -ir/(1 - ir)"),
    ("let ir = i(vinjp) - i(vinjn)", "let ir = 2*(i(vinjp) - i(vinjn))"),
    ("let ir = i(vinjp) - i(vinjn)", "let ir = 0.5*(i(vinjp) - i(vinjn))"),
    ("let tv = -(v(sump) - v(sumn))", "let tv = -2*(v(sump) - v(sumn))"),
    ("let tv = -(v(sump) - v(sumn))", "let tv = -0.5*(v(sump) - v(sumn))"),
], ids=["current_sign", "current_double", "current_half", "voltage_double", "voltage_half"])
def test_case_catches_formula_error(tmp_path, old, new):
    print(f"mutation: {new}")
    assert not agrees(*run_case(tmp_path, mutated(old, new)))


def test_failed_measure_ends_run(tmp_path):
    # a sweep that stops below the crossing leaves nothing to measure
    with open(SCRIPT) as handle:
        returncode, figures = run_case(
            tmp_path, handle.read(),
            lambda deck: deck.replace("set loop_stop = 1g", "set loop_stop = 1meg"))
    assert returncode != 0
    assert "pm_deg" not in figures
