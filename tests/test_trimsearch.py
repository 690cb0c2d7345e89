"""Threshold-edge search entry points"""

import sys

import pytest

from gerstrip import trimsearch


@pytest.mark.parametrize("arguments", [[], ["--threshold"]])
def test_missing_signoff_environment_fails(monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["trimsearch", *arguments])
    assert trimsearch.main() == 1


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["trimsearch", "--thresholds"])
    assert trimsearch.main() == 2


def test_edges_outside_the_bracket_fail():
    log = "bracket_8 0.002 1.7\nbracket_8 0.024 1.7\nedge_8 0.01\n"
    with pytest.raises(trimsearch.SearchError):
        trimsearch.parse_edges(log, (8,), 1.8)


def test_edges_are_read_in_fc():
    log = "bracket_8 0.002 0.0\nbracket_8 0.024 1.8\nedge_8 0.0105\n"
    assert trimsearch.parse_edges(log, (8,), 1.8) == {8: pytest.approx(1.05)}


def test_ithr_is_the_nominal_unless_the_run_sets_it(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ITHR", raising=False)
    assert trimsearch.ithr() == trimsearch.ITHR
    monkeypatch.setenv("SIGNOFF_ITHR", "10.6u")
    assert trimsearch.ithr() == "10.6u"
    monkeypatch.setenv("SIGNOFF_ITHR", "0.0")
    assert trimsearch.ithr() == "0.0"


@pytest.mark.parametrize("value", ["", "-1u", "2.35uA", "ten", "1u; reset"])
def test_bad_ithr_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_ITHR", value)
    with pytest.raises(ValueError):
        trimsearch.ithr()


def test_deck_drives_ithr_and_brackets_the_threshold(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "threshold.sp"
    bracket = (trimsearch.THRESHOLD_LOW_FC, trimsearch.THRESHOLD_HIGH_FC)
    trimsearch.write_deck(deck, (8,), 1.8, "10.6u", bracket, trimsearch.THRESHOLD_STEPS)
    text = deck.read_text()
    assert "\nIthr vdd ithr 10.6u\n" in text
    assert f"foreach charge {bracket[0] * 0.01} {bracket[1] * 0.01}\n" in text
    # A threshold near zero at Ithr 0 lies inside the bracket, and 4 fC does too
    assert bracket[0] < 0 and bracket[1] > 4


def test_negative_edges_outside_the_bracket_name_it():
    log = "bracket_8 -0.0025 1.8\nbracket_8 0.048 1.8\nedge_8 0.0\n"
    with pytest.raises(trimsearch.SearchError, match="between -0.25 and 4.8 fC"):
        trimsearch.parse_edges(log, (8,), 1.8, (-0.25, 4.8))
