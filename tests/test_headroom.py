"""Headroom bench device lookup"""

import pytest

from gerstrip.headroom import (CASES, HeadroomError, control, flattened, locate, mos_instances, parse_margins,
                               subcircuits)

SCHEMATIC = """* block
.subckt block in out vdd vss
XM1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2
XML out bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
XR out in vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends block
"""

EXTRACTED = """* block, extracted
.subckt block in out vdd vss
X0 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 w=5 l=1
X1 vss in d1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X3 out in vss sky130_fd_pr__res_high_po_0p35 l=10
.ends block
"""


def devices(text):
    return mos_instances(subcircuits(text)["block"])


def test_schematic_names_are_kept():
    assert locate("XM1", devices(SCHEMATIC), devices(SCHEMATIC)) == ("xm1", "sky130_fd_pr__nfet_01v8_lvt")


def test_extracted_devices_are_found_by_nets_either_way_round():
    # X1 has drain and source swapped, and sorts first
    assert locate("XM1", devices(SCHEMATIC), devices(EXTRACTED)) == ("x1", "sky130_fd_pr__nfet_01v8_lvt")
    assert locate("XML", devices(SCHEMATIC), devices(EXTRACTED)) == ("x0", "sky130_fd_pr__pfet_01v8")


def test_resistors_are_not_devices():
    assert set(devices(SCHEMATIC)) == {"xm1", "xml"}


def test_unknown_or_unmatched_devices_fail():
    with pytest.raises(HeadroomError):
        locate("XMQ", devices(SCHEMATIC), devices(EXTRACTED))
    rewired = EXTRACTED.replace("X0 out bias", "X0 out other").replace("X1 vss in d1", "X1 vss in d2")
    rewired = rewired.replace("X2 d1 in vss", "X2 d2 in vss")
    with pytest.raises(HeadroomError):
        locate("XML", devices(SCHEMATIC), devices(rewired))
    with pytest.raises(HeadroomError):
        locate("XM1", devices(SCHEMATIC), devices(rewired))


NAMES = [("xpre.xm1", "m.x1.xpre.x2.mnfet"), ("xpre.xml", "m.x1.xpre.x0.mpfet")]
ONE_CASE = (("ithr_nominal", "2.75u"),)


def test_margins_are_read_and_a_missing_one_fails():
    log = "margin ithr_nominal xpre.xm1 229.3\nmargin ithr_nominal xpre.xml -12.5\n"
    assert parse_margins(log, NAMES, ONE_CASE) == {("ithr_nominal", "xpre.xm1"): 229.3, ("ithr_nominal", "xpre.xml"): -12.5}
    with pytest.raises(HeadroomError):
        parse_margins("margin ithr_nominal xpre.xm1 229.3\n", NAMES, ONE_CASE)
    with pytest.raises(ValueError):
        parse_margins("margin ithr_nominal xpre.xm1 229.3\nmargin ithr_nominal xpre.xml nan?\n", NAMES, ONE_CASE)


def test_both_threshold_cases_are_run_and_read():
    # Ithr for the nominal threshold and for 4 fC at code 8, each at trim code 15
    assert [current for _, current in CASES] == ["2.75u", "10.6u"]
    deck = control(NAMES)
    alters = [deck.index(f"alter ithr dc = {current}\nop\n") for _, current in CASES]
    assert alters == sorted(alters)
    log = "".join(f"margin {case} {label} {100 + index}\n" for index, (case, _) in enumerate(CASES) for label, _ in NAMES)
    margins = parse_margins(log, NAMES)
    assert margins[("ithr_4fc", "xpre.xml")] == 101
    assert len(margins) == len(CASES) * len(NAMES)
    with pytest.raises(HeadroomError, match="at ithr_4fc"):
        parse_margins(log.replace("margin ithr_4fc xpre.xml", "margin ithr_nominal xpre.xml"), NAMES)


UNITS = """* units
.subckt unit out enable bias vss
XMsink low bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
XMswitch out enable low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends unit
.subckt bank a b on bias vss
Xone a on bias vss unit
Xtwo b vss bias vss unit
.ends bank
"""

FLAT = """* bank, extracted flat
.subckt bank a b on bias vss
X0 net_7 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X1 b vss net_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X2 vss bias net_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4
X3 net_3 on a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends bank
"""


def test_units_of_a_flat_parent_are_found_through_their_inner_nets():
    # X0 is the first sink but belongs to the second unit, whose switch goes to b
    path, found = flattened("xbank.xone", "unit", UNITS, subcircuits(FLAT))
    assert path == "xbank"
    assert found == {"xmsink": ("x2", "sky130_fd_pr__nfet_01v8"), "xmswitch": ("x3", "sky130_fd_pr__nfet_01v8")}
    assert flattened("xbank.xtwo", "unit", UNITS, subcircuits(FLAT))[1]["xmsink"][0] == "x0"


def test_a_unit_that_does_not_fit_the_flat_parent_fails():
    with pytest.raises(HeadroomError, match="no devices"):
        flattened("xbank.xone", "unit", UNITS, subcircuits(FLAT.replace("net_3 on a", "net_3 on b")))
    with pytest.raises(HeadroomError, match="no instance"):
        flattened("xbank.xthree", "unit", UNITS, subcircuits(FLAT))
