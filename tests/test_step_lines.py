"""Step and level-edge lines of the integrator benches against cases with known answers."""

import math
import os

import numpy as np
import pytest

from spice_case import deck_parameters, run_case

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP_CASE = os.path.join(ROOT, "tests", "cases", "integrator_step_second_order.sp")
STEP_SCRIPT = os.path.join(ROOT, "benches", "integrator_step.ctl")
EDGE_CASE = os.path.join(ROOT, "tests", "cases", "level_edge_integrator.sp")
EDGE_SCRIPT = os.path.join(ROOT, "benches", "level_edge.ctl")

# the bench's own window: drive end at edge 13, run to 400 ns, 0.1% band
DRIVE_END = 167.5e-9
RUN_END = 400e-9
BAND = 1e-3

def mutated(script, old, new):
    with open(script) as handle:
        text = handle.read()
    assert old in text, f"line not found in {script}: {old}"
    return text.replace(old, new)


def script_text(script):
    with open(script) as handle:
        return handle.read()


# integrator step

def second_order_state(t, p):
    """Ramp from ramp_start to drive_end through w0^2/(s^2 + 2 zeta w0 s + w0^2)."""
    w0 = 2 * math.pi * p["f0"]
    zeta = p["zeta"]
    sigma = zeta * w0
    wd = w0 * math.sqrt(1 - zeta ** 2)
    slope = p["level"] / (p["drive_end"] - p["ramp_start"])

    def ramp_response(tau):
        tau = np.maximum(tau, 0.0)
        value = (tau - 2 * zeta / w0 + np.exp(-sigma * tau)
                 * (2 * zeta / w0 * np.cos(wd * tau) + (2 * zeta ** 2 - 1) / wd * np.sin(wd * tau)))
        return np.where(tau > 0, value, 0.0)

    return slope * (ramp_response(t - p["ramp_start"]) - ramp_response(t - p["drive_end"]))


def expected_step(deck):
    """Held level, overshoot and settling time of the case's state, from its closed form."""
    p = deck_parameters(deck)
    held = p["level"]
    sense = math.copysign(1.0, held)
    time = np.linspace(DRIVE_END, RUN_END, 2_000_001)
    state = second_order_state(time, p)
    overshoot = 100 * max(np.max(sense * (state - held)), 0.0) / abs(held)

    # last crossing of the band, refined by bisection on the closed form
    outside = np.nonzero(np.abs(state - held) / abs(held) > BAND)[0]
    low, high = time[outside[-1]], time[outside[-1] + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = second_order_state(np.array([middle]), p)[0]
        if abs(value - held) / abs(held) > BAND:
            low = middle
        else:
            high = middle
    settle = 1e9 * (low - DRIVE_END)
    return {"held_v": held, "overshoot_pct": overshoot, "settle_ns": settle,
            "sum_peak_mv": 1e3 * p["sum_peak"]}


def step_agrees(returncode, figures, deck):
    expected = expected_step(deck)
    if returncode != 0 or not expected.keys() <= figures.keys():
        return False
    return (abs(figures["held_v"] / expected["held_v"] - 1) < 1e-4
            and abs(figures["overshoot_pct"] - expected["overshoot_pct"]) < 0.03
            and abs(figures["settle_ns"] - expected["settle_ns"]) < 0.3
            and abs(figures["sum_peak_mv"] - expected["sum_peak_mv"]) < 0.01)


DOWN = lambda deck: deck.replace(".param level=0.3 f0=40meg zeta=0.35",
                                 ".param level=-0.25 f0=30meg zeta=0.45")


def test_expected_step_is_meaningful():
    with open(STEP_CASE) as handle:
        deck = handle.read()
    for case in (deck, DOWN(deck)):
        expected = expected_step(case)
        print(f"expected {expected}")
        assert 2 < expected["overshoot_pct"] < 15
        assert 20 < expected["settle_ns"] < 100


@pytest.mark.parametrize("deck_edit", [None, DOWN], ids=["up", "down"])
def test_step_lines_give_known_answer(tmp_path, deck_edit):
    returncode, figures, deck = run_case(tmp_path, STEP_CASE, STEP_SCRIPT,
                                         script_text(STEP_SCRIPT), deck_edit)
    print(f"expected {expected_step(deck)}")
    assert returncode == 0
    assert step_agrees(returncode, figures, deck)


@pytest.mark.parametrize("old, new", [
    ("let beyond = sense*(state - held)", "let beyond = -sense*(state - held)"),
    ("let overshoot_pct = 100*", "let overshoot_pct = 200*"),
    ("let overshoot_pct = 100*max(peak_beyond, 0)/abs(held)",
     "let overshoot_pct = 100*max(peak_beyond, 0)/abs(2*held)"),
    ("let error = abs(state - held)/abs(held)", "let error = abs(state - held)/abs(2*held)"),
    ("let settle_ns = 1e9*(t_settle - t_end)", "let settle_ns = 2e9*(t_settle - t_end)"),
    ("let t_end = 167.5e-9", "let t_end = 161.25e-9"),
    ("let state = v(outp) - v(outn)", "let state = v(outn) - v(outp)"),
    ("let sum_peak_mv = 1000*sum_peak", "let sum_peak_mv = 2000*sum_peak"),
], ids=["overshoot_sign", "overshoot_double", "overshoot_half", "band_double", "settle_double",
        "drive_end", "state_sign", "sum_double"])
@pytest.mark.parametrize("deck_edit", [None, DOWN], ids=["up", "down"])
def test_step_case_catches_error(tmp_path, old, new, deck_edit):
    print(f"mutation: {new}")
    assert not step_agrees(*run_case(tmp_path, STEP_CASE, STEP_SCRIPT,
                                     mutated(STEP_SCRIPT, old, new), deck_edit))


def test_step_without_level_ends_run(tmp_path):
    returncode, figures, _ = run_case(
        tmp_path, STEP_CASE, STEP_SCRIPT, script_text(STEP_SCRIPT),
        lambda deck: deck.replace(".param level=0.3", ".param level=0.01"))
    assert returncode != 0
    assert "overshoot_pct" not in figures


# level edge

def expected_edge(deck):
    """Level of 8 cycles, slope per 8 cycles and edge part of the ideal integrator."""
    p = deck_parameters(deck)
    level8 = 8 * p["step"] + p["edge"]
    slope = 8 * p["step"]
    return {"level8_v": level8, "slope_v": slope, "edge_pct": 100 * (level8 / slope - 1)}


def edge_agrees(returncode, figures, deck):
    expected = expected_edge(deck)
    if returncode != 0 or not expected.keys() <= figures.keys():
        return False
    return (abs(figures["level8_v"] / expected["level8_v"] - 1) < 5e-4
            and abs(figures["slope_v"] / expected["slope_v"] - 1) < 5e-4
            and abs(figures["edge_pct"] - expected["edge_pct"]) < 0.01)


NEGATIVE_EDGE = lambda deck: deck.replace("edge=6m offset=20m", "edge=-2m offset=-30m")


def test_expected_edge_is_meaningful():
    with open(EDGE_CASE) as handle:
        deck = handle.read()
    for case in (deck, NEGATIVE_EDGE(deck)):
        expected = expected_edge(case)
        print(f"expected {expected}")
        assert 0.2 < abs(expected["edge_pct"]) < 5


@pytest.mark.parametrize("deck_edit", [None, NEGATIVE_EDGE], ids=["edge_pos", "edge_neg"])
def test_edge_lines_give_known_answer(tmp_path, deck_edit):
    returncode, figures, deck = run_case(tmp_path, EDGE_CASE, EDGE_SCRIPT,
                                         script_text(EDGE_SCRIPT), deck_edit)
    print(f"expected {expected_edge(deck)}")
    assert returncode == 0
    assert edge_agrees(returncode, figures, deck)


@pytest.mark.parametrize("old, new", [
    ("let level8 = ($held81 - $held80)/2", "let level8 = ($held81 - $held80)"),
    ("let level8 = ($held81 - $held80)/2", "let level8 = ($held80 - $held81)/2"),
    ("let level16 = ($held161 - $held160)/2", "let level16 = ($held161 - $held160)/4"),
    ("let level16 = ($held161 - $held160)/2", "let level16 = ($held161 + $held160)/2"),
    ("let slope = level16 - level8", "let slope = 2*(level16 - level8)"),
    ("let edge = 100*(level8/slope - 1)", "let edge = 100*(1 - level8/slope)"),
], ids=["level_double", "level_sign", "level16_half", "offset_kept", "slope_double", "edge_sign"])
def test_edge_case_catches_error(tmp_path, old, new):
    print(f"mutation: {new}")
    assert not edge_agrees(*run_case(tmp_path, EDGE_CASE, EDGE_SCRIPT,
                                     mutated(EDGE_SCRIPT, old, new)))


def test_edge_without_level_ends_run(tmp_path):
    returncode, figures, _ = run_case(
        tmp_path, EDGE_CASE, EDGE_SCRIPT, script_text(EDGE_SCRIPT),
        lambda deck: deck.replace(".param step=50m", ".param step=5m"))
    assert returncode != 0
    assert "edge_pct" not in figures
