"""DAC and bias bank headroom device list"""

from pathlib import Path

import pytest

from gerstrip.dachead import HeadroomError, bench, control, devices, parse_margins

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* cells
.subckt gerstrip_thrdac_unit out bit vbn vss
XMswitch out bit low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMsink low vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16
.ends gerstrip_thrdac_unit
.subckt gerstrip_thrdac_pair out bit vbn vss
Xunit0 out bit vbn vss gerstrip_thrdac_unit
Xunit1 out bit vbn vss gerstrip_thrdac_unit
.ends gerstrip_thrdac_pair
.subckt gerstrip_thrdac d1 d0 iref o vdd vss
Xbit0 sum d0 iref vss gerstrip_thrdac_unit
Xbit1 sum d1 iref vss gerstrip_thrdac_pair
XMcopy o sum vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2
XCgate vdd sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
XRgate sum x vss sky130_fd_pr__res_high_po w=0.35 l=299.4
.ends gerstrip_thrdac
"""


def test_devices_are_found_through_every_level():
    found = dict(devices(NETLIST, "gerstrip_thrdac", "xdac"))
    assert found == {
        "xdac.xbit0.xmsink": "m.xdac.xbit0.xmsink.msky130_fd_pr__nfet_01v8",
        "xdac.xbit1.xunit0.xmsink": "m.xdac.xbit1.xunit0.xmsink.msky130_fd_pr__nfet_01v8",
        "xdac.xbit1.xunit1.xmsink": "m.xdac.xbit1.xunit1.xmsink.msky130_fd_pr__nfet_01v8",
        "xdac.xmcopy": "m.xdac.xmcopy.msky130_fd_pr__pfet_01v8",
    }


def test_missing_cell_fails():
    with pytest.raises(HeadroomError):
        devices(NETLIST, "gerstrip_biasbank", "xbank")


def test_margins_are_read_and_a_missing_one_fails():
    names = [("xdac.xmcopy", "m.xdac.xmcopy.msky130_fd_pr__pfet_01v8"), ("xbank.xmref", "m.xbank.xmref.msky130_fd_pr__nfet_01v8")]
    deck = control(names)
    assert deck.count("let margin_mv") == 2 and "op\n" in deck
    assert parse_margins("margin xdac.xmcopy 250.5\nmargin xbank.xmref -3\n", names) == {"xdac.xmcopy": 250.5, "xbank.xmref": -3}
    with pytest.raises(HeadroomError, match="xbank.xmref"):
        parse_margins("margin xdac.xmcopy 250.5\n", names)
    with pytest.raises(ValueError):
        parse_margins("margin xdac.xmcopy 250.5\nmargin xbank.xmref nan?\n", names)


def test_the_cells_give_every_copy_and_unit():
    text = (ROOT / "cells/gerstrip_thrdac.spice").read_text() + (ROOT / "cells/gerstrip_biasbank.spice").read_text()
    dac = [label for label, _ in devices(text, "gerstrip_thrdac", "xdac")]
    bank = [label for label, _ in devices(text, "gerstrip_biasbank", "xbank")]
    # 255 code units, 48 reference units and 16 for the cascode gate; 64 copies and 5 in the master
    assert sum(label.endswith("xmsink") for label in dac) == 255 + 48 + 16
    assert sum(label.endswith("xmmirror") for label in dac) == 64 + 5
    assert sum(label.endswith("xmcascode") for label in bank) == 64 + 1
    assert not any("xmswitch" in label or "xcgate" in label for label in dac + bank)


def test_bench_loads_every_output_with_a_channel_diode():
    text = bench(copies=2)
    assert "Xdac top top top top top top top top iref ithr0 ithr1 vdd 0 gerstrip_thrdac" in text
    assert "Xbank irefbank chref0 chref1 vdd 0 gerstrip_biasbank" in text
    assert "XNloaddac1 ithr1 ithr1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1" in text
    assert "XNloadbank0 chref0 chref0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1" in text
