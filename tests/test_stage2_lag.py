"""Lag fit of the stage2_lag bench on ideal rings with known delays."""

import importlib.util
import os

import numpy as np
import pytest

from spice_case import deck_parameters, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "stage2_lag_rings.sp")
TOLERANCE = 0.3e-9

spec = importlib.util.spec_from_file_location("modulator", os.path.join(ROOT, "benches",
                                                                          "modulator.py"))
modulator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(modulator)


def case_text():
    with open(CASE) as handle:
        return handle.read()


def expected():
    p = deck_parameters(case_text())
    return {"lag_p": p["lagp"], "lag_n": p["lagn_line"] + p["rn_pole"] * p["cn_pole"],
            "gain_p": p["gainp"], "gain_n": p["gainn"], "threshold": p["vdd"] / 2}


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage2_lag")
    result = run_deck(folder, case_text())
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(folder / "stage2_lag_case.txt", skiprows=1)
    return {"time": table[:, 0], "outp": table[:, 1], "outn": table[:, 2],
            "rp": table[:, 3], "rn": table[:, 4]}


def bench_fit(data):
    return modulator.ring_lags(data, expected()["threshold"], modulator.lag_skip())


def test_known_lags(waveforms):
    known = expected()
    figures = bench_fit(waveforms)
    print(f"  expected {known['lag_p'] * 1e9:.2f} and {known['lag_n'] * 1e9:.2f} ns, "
          f"fitted {figures['lag_p_ns']:.3f} and {figures['lag_n_ns']:.3f} ns")
    assert figures["lag_p_ns"] * 1e-9 == pytest.approx(known["lag_p"], abs=TOLERANCE)
    assert figures["lag_n_ns"] * 1e-9 == pytest.approx(known["lag_n"], abs=TOLERANCE)
    assert figures["lag_ns"] * 1e-9 == pytest.approx((known["lag_p"] + known["lag_n"]) / 2,
                                                     abs=TOLERANCE)
    assert figures["gain_p_mhz_per_v"] * 1e6 == pytest.approx(known["gain_p"], rel=0.01)
    assert figures["gain_n_mhz_per_v"] * 1e6 == pytest.approx(known["gain_n"], rel=0.01)
    assert figures["lag_fit_residual"] < 1e-4


def test_swapped_rings_fail(waveforms):
    swapped = dict(waveforms, rp=waveforms["rn"], rn=waveforms["rp"])
    with pytest.raises(ValueError):
        bench_fit(swapped)


def wobbled(data, ring):
    """The ring's output with its edges moved by up to 0.3 ns."""
    time = data["time"]
    moved = np.interp(time + 0.3e-9 * np.sin(2 * np.pi * time / 170e-9), time, data[ring])
    return dict(data, **{ring: moved})


def test_worst_residual_either_ring(waveforms):
    clean = bench_fit(waveforms)["lag_fit_residual"]
    for ring in ("rp", "rn"):
        worst = bench_fit(wobbled(waveforms, ring))["lag_fit_residual"]
        print(f"  {ring} wobbled: worst residual {worst:.2e} against {clean:.2e}")
        assert worst > 10 * clean
        assert worst > 1e-3


def test_stopped_ring_fails(waveforms):
    stopped = dict(waveforms, rn=np.zeros_like(waveforms["rn"]))
    with pytest.raises(ValueError):
        bench_fit(stopped)


def test_case_follows_bench_timeline():
    # the case's drive runs from edge 43 to edge 51 and its record to 1.36 us
    skip = modulator.lag_skip()
    assert skip[0] == pytest.approx(542.5e-9)
    assert skip[1] == pytest.approx(642.5e-9 + modulator.LAG_SETTLE)
    stop = modulator.edge(modulator.LAG_START + modulator.HOLD_EDGE + modulator.LAG_HOLD_EDGES)
    assert stop <= 1.36e-6
