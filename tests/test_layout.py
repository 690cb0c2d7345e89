"""Layout scripts"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = sorted(path for path in (ROOT / "layout").glob("gerstrip_*.py") if path.stem != "gerstrip_channel")


def build(script, output):
    subprocess.run([sys.executable, str(script), str(output)], cwd=ROOT, check=True,
                   capture_output=True)
    return output.read_bytes()


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_two_builds_give_the_same_bytes(script, tmp_path):
    first = build(script, tmp_path / "first.gds")
    second = build(script, tmp_path / "second.gds")
    assert first == second


def test_the_timestamp_is_not_the_build_time(tmp_path):
    import gdstk

    data = build(ROOT / "layout" / "gerstrip_integrator1.py", tmp_path / "block.gds")

    # read the modification year of the BGNLIB record that follows the 6-byte HEADER
    assert data[8:10] == b"\x01\x02"
    assert int.from_bytes(data[10:12], "big") + 1900 == 2000
    assert gdstk.read_gds(str(tmp_path / "block.gds")).cells


# sides of every pin in the channel column, for the blocks drawn to the column's rules
SIDES = {
    "gerstrip_integrator1": {"in": "bottom", "hold": "top", "out": "right", "fb": "right",
                             "vbp": "left", "vpi": "left", "vcas": "left", "vbn": "left",
                             "vdd": "left", "vss": "left"},
    "gerstrip_integrator2": {"in": "right", "out": "top", "fb": "top",
                             "vbp": "left", "vpi": "left", "vcas": "left", "vbn": "left",
                             "vdd": "left", "vss": "left"},
    "gerstrip_bias": {"iref": "top", "ithr": "top", "cal": "top", "inj": "right", "ith": "right",
                      "vth": "right", "vbnt": "bottom", "vbp": "left", "vpi": "left",
                      "vcas": "left", "vbn": "left", "vbl": "left", "vdd": "left",
                      "vss": "left"},
}
PIN_LAYERS = {(69, 16): "m2", (70, 16): "m3"}


@pytest.mark.parametrize("name", sorted(SIDES))
def test_block_fits_the_channel_column(name, tmp_path):
    import gdstk

    build(ROOT / "layout" / f"{name}.py", tmp_path / "block.gds")
    cell = gdstk.read_gds(str(tmp_path / "block.gds")).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name}: box {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    assert x1 - x0 <= 78

    # keep the wells clear of the edges and the macro's layers out of the block
    for polygon in cell.polygons:
        (a, b), (c, d) = polygon.bounding_box()
        margin = {(64, 18): 3.2, (64, 20): 0.7}.get((polygon.layer, polygon.datatype), 0)
        assert min(a - x0, b - y0, x1 - c, y1 - d) >= margin - 1e-6
        assert (polygon.layer, polygon.datatype) not in ((72, 20), (71, 44))

    # find one pin of each port on metal 2 or 3, touching its side
    pins = {}
    for polygon in cell.polygons:
        layer = PIN_LAYERS.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (a, b), (c, d) = polygon.bounding_box()
        names = [label.text for label in cell.labels
                 if (label.layer, label.texttype) == (polygon.layer, polygon.datatype)
                 and a <= label.origin[0] <= c and b <= label.origin[1] <= d]
        assert len(names) == 1 and c - a >= 0.5 - 1e-6 and d - b >= 0.5 - 1e-6
        edges = {"left": abs(a - x0), "right": abs(c - x1), "bottom": abs(b - y0),
                 "top": abs(d - y1)}
        pins[names[0]] = [side for side, gap in edges.items() if gap < 1e-6]
    assert sorted(pins) == sorted(SIDES[name])
    for port, side in SIDES[name].items():
        assert side in pins[port], (port, pins[port])


def test_bias_calibration_pins_stay_in_the_right_half(tmp_path):
    import gdstk

    build(ROOT / "layout" / "gerstrip_bias.py", tmp_path / "block.gds")
    cell = gdstk.read_gds(str(tmp_path / "block.gds")).top_level()[0]
    (x0, _), (x1, _) = cell.bounding_box()

    # keep cal and inj away from the trim lines and out on the macro's left
    for label in cell.labels:
        if label.text in ("cal", "inj"):
            assert label.origin[0] > (x0 + x1) / 2, label.text


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    """The channel macro, its array and its LEF, assembled twice from freshly drawn blocks."""
    folder = tmp_path_factory.mktemp("macro")
    for script in SCRIPTS:
        print(f"draw {script.stem}")
        build(script, folder / f"{script.stem}.gds")
    builds = []
    for run in ("first", "second"):
        output = folder / run
        output.mkdir()
        for gds in folder.glob("gerstrip_*.gds"):
            (output / gds.name).write_bytes(gds.read_bytes())
        print(f"assemble the macro, {run} time")
        subprocess.run([sys.executable, str(ROOT / "layout" / "gerstrip_channel.py"), "--gds", str(output),
                        "--lef", str(output)], cwd=ROOT, check=True, capture_output=True)
        builds.append(output)
    return builds


def test_macro_builds_give_the_same_bytes(macro):
    first, second = macro
    for name in ("gerstrip_channel.gds", "gerstrip_array3.gds", "gerstrip_channel.lef"):
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_macro_fits_the_pitch_with_its_ports_at_the_ends(macro):
    import gdstk

    library = gdstk.read_gds(str(macro[0] / "gerstrip_channel.gds"))
    cell = next(cell for cell in library.top_level() if cell.name == "gerstrip_channel")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"macro box {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    assert (x0, y0) == pytest.approx((0.0, 0.0)) and x1 == pytest.approx(100.0, abs=1e-6)

    # in at the bond end, the rest at the far end
    ends = {label.text: label.origin[1] for label in cell.labels if label.texttype == 16}
    assert ends["in"] < 1.0
    for port in ("out", "trim3", "trim2", "trim1", "trim0", "cal", "iref", "ithr"):
        assert ends[port] > y1 - 1.0, port

    # the LEF states the same size
    lef = (macro[0] / "gerstrip_channel.lef").read_text()
    assert f"SIZE 100.000 BY {y1:.3f} ;" in lef


def test_array_abuts_three_channels(macro):
    import gdstk

    library = gdstk.read_gds(str(macro[0] / "gerstrip_array3.gds"))
    cell = next(cell for cell in library.top_level() if cell.name == "gerstrip_array3")
    (x0, _), (x1, _) = cell.bounding_box()
    assert (x0, x1) == pytest.approx((0.0, 300.0))
    names = {label.text for label in cell.labels if label.texttype == 16}
    assert {f"in_{index}" for index in range(3)} <= names and {f"out_{index}" for index in range(3)} <= names
