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
