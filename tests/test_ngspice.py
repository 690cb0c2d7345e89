"""ngspice runs of command benches"""

import pytest

from gerstrip.ngspice import SimulationError, run, signoff_netlist


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        signoff_netlist()


def test_a_clean_run_returns_its_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho \"b = $&v(b)\"\n.endc\n.end\n")
    log = run(deck)
    assert "b = 0.75" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_an_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run(deck)
