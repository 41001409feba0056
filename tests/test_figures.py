"""Parsing of printed figures."""

import pytest

from fanmash import figures


def test_parse_and_series():
    text = "note: run\nvin_0 = -0.9\nvin_1 = 0\nvin_2 = 0.9\nfp_0 = 1.5e1\nrubbish line\n"
    printed = figures.parse(text)
    assert figures.series(printed, "vin") == [-0.9, 0.0, 0.9]
    assert figures.series(printed, "fp") == [15.0]


def test_garbled_fails():
    with pytest.raises(ValueError):
        figures.parse("fp_0 = fast\n")
    with pytest.raises(ValueError):
        figures.parse("fp_0 = 1\nfp_0 = 2\n")
    with pytest.raises(ValueError):
        figures.series(figures.parse("fp_0 = 1\nfp_2 = 2\n"), "fp")
    with pytest.raises(ValueError):
        figures.series(figures.parse("fn_0 = 1\n"), "fp")
