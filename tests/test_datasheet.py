"""Datasheet generator: areas and readers"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def row(name, minimum=None, maximum=None, samples=0, statistic="", corners=("tt", "ss_hot"), stretch=False):
    return datasheet.Row(name=name, figure=f"bench.{name}", bench="bench", minimum=minimum, maximum=maximum,
                         unit="", about=name, stretch=stretch, corners=list(corners), samples=samples,
                         statistic=statistic)


def copy_case(tmp_path, name):
    return Path(shutil.copy(CASES / name, tmp_path / name))


def replace_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Areas

def test_device_area_of_the_case_block():
    subcircuits = datasheet.read_subcircuits(CASES / "blocks.spice")
    area = datasheet.device_area(subcircuits, "block", CASES / "blocks.spice")
    heads = 2 * datasheet.RESISTOR_HEAD_UM
    print(f"# block device area {area:.3f} um2")
    assert area == pytest.approx(2 * 0.5 * 3 + 4 * 5 + 0.35 * (10 + heads) + 2 * (1 * 1 * 2))


def test_device_without_an_area_rule_fails():
    subcircuits = datasheet.read_subcircuits(CASES / "blocks.spice")
    with pytest.raises(DatasheetError, match="no area rule for sky130_fd_pr__cap_var_lvt"):
        datasheet.device_area(subcircuits, "varactor", CASES / "blocks.spice")


def test_garbled_device_size_fails(tmp_path):
    path = copy_case(tmp_path, "blocks.spice")
    replace_text(path, "w=4 l=5", "w=4 l=five")
    with pytest.raises(DatasheetError, match="not a SPICE number: 'five'"):
        datasheet.device_area(datasheet.read_subcircuits(path), "block", path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.cell_device_area("gerstrip_nothing", tmp_path)


def test_block_areas_are_the_drawn_ones():
    areas = datasheet.block_areas(["block_a", "block_b"], {"block_b": 115.0, "block_a": 260.0, "macro": 900.0})
    assert areas == {"block_a": 260.0, "block_b": 115.0}


def test_block_without_a_drawing_fails():
    with pytest.raises(DatasheetError, match="no drawn area for block_b"):
        datasheet.block_areas(["block_a", "block_b"], {"block_a": 260.0})


# values.csv

def test_values_grouped_by_corner_sample_and_statistic():
    figures = datasheet.group_values(datasheet.read_values(CASES / "values.csv"))
    assert figures["crosstalk"].corners == {"tt": 8.7, "ss_hot": 9.1}
    assert figures["spread"].statistic == ("tt", "sigma", 3, 0.02)
    assert figures["trim_range"].samples == {("tt", 1): 5.1, ("tt", 2): 10.6, ("tt", 3): 7.9}


def test_table_cells_and_status():
    figures = datasheet.group_values(datasheet.read_values(CASES / "values.csv"))
    corners = ["tt", "ss_hot"]
    cells, numbers = datasheet.figure_cells(row("crosstalk", maximum=9), figures["crosstalk"], corners, "case")
    assert cells == {"tt": "8.7", "ss_hot": "9.1"}
    assert datasheet.judge(row("crosstalk", maximum=9), numbers) == "missed"
    assert datasheet.judge(row("crosstalk", maximum=9, stretch=True), numbers) == "missed (stretch)"
    assert datasheet.judge(row("crosstalk"), numbers) == "reported"

    cells, numbers = datasheet.figure_cells(row("trim_range", -0.5, 15.5, samples=3), figures["trim_range"],
                                            corners, "case")
    assert cells["tt"] == "5.1 to 10.6 (3 samples)"
    assert datasheet.judge(row("trim_range", -0.5, 15.5), numbers) == "met"

    cells, _ = datasheet.figure_cells(row("spread", maximum=0.07, samples=3, statistic="sigma"),
                                      figures["spread"], corners, "case")
    assert cells == {"tt": "0.02 (sigma of 3 samples)", "ss_hot": ""}


def test_row_missing_a_corner_fails():
    figures = datasheet.group_values(datasheet.read_values(CASES / "values.csv"))
    with pytest.raises(DatasheetError, match="row enc has no value at tt"):
        datasheet.figure_cells(row("enc"), figures["enc"], ["tt", "ss_hot"], "case")
    with pytest.raises(DatasheetError, match="no values for row headroom"):
        datasheet.figure_cells(row("headroom"), figures.get("headroom"), ["tt", "ss_hot"], "case")


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "must name the columns"),
    ("enc,ss_hot,1961,e,schematic", "enc,ss_hot,1961,e", "values.csv:4: 4 fields, need 5"),
    ("enc,ss_hot,1961,", "enc,ss_hot,fail,", "value of enc is not a number"),
    ("enc,ss_hot,1961,", "enc,ss_hot,nan,", "value of enc is not finite"),
    ("crosstalk,ss_hot", "crosstalk,ss hot", "cannot read where 'ss hot'"),
    ("trim_range,tt sample 2", "trim_range,tt sample 1", "trim_range twice at tt sample 1"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    path = copy_case(tmp_path, "values.csv")
    replace_text(path, old, new)
    print(f"# {old!r} -> {new!r}")
    with pytest.raises(DatasheetError, match=message):
        datasheet.group_values(datasheet.read_values(path), path)


# Bench outputs

def test_linearity_table_and_charges():
    table = datasheet.read_printed_vectors(CASES / "linearity.log", ("peaks", "deviation"))
    charges = datasheet.read_charges(CASES / "linearity.sp")
    assert table.shape == (5, 2)
    assert table[2] == pytest.approx([8.52395e-2, 0.346075988])
    assert charges == pytest.approx([0.5e-15, 1e-15, 2e-15, 4e-15, 8e-15])


def test_garbled_linearity_table_fails(tmp_path):
    path = copy_case(tmp_path, "linearity.log")
    lines = path.read_text().splitlines()
    index = max(number for number, line in enumerate(lines) if line.startswith("2\t") or line.startswith("2 "))
    lines[index] = lines[index].split()[0] + "\t0.0876\tnone"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_printed_vectors(path, ("peaks", "deviation"))


def test_noise_shares(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# noise share x1.xpre.x88.x0 41.20 %\n# noise share x1.xbias.xrfi 9.00 %\n")
    assert datasheet.read_noise_shares(path) == [("x1.xpre.x88.x0", 41.2), ("x1.xbias.xrfi", 9.0)]
    path.write_text("# noise share x1.xpre.x88.x0 many %\n")
    with pytest.raises(DatasheetError, match="post.log:1: cannot read"):
        datasheet.read_noise_shares(path)
    path.write_text("onoise_total = 1e-3\n")
    with pytest.raises(DatasheetError, match="no '# noise share' lines"):
        datasheet.read_noise_shares(path)


def test_trim_summary(tmp_path):
    summary, failures = datasheet.read_trim_summary(CASES / "trim_procedure.txt")
    assert summary["spread_after_fc"] == pytest.approx(0.0273)
    assert failures == {"code 4": 187}
    path = copy_case(tmp_path, "trim_procedure.txt")
    replace_text(path, "spread_after_fc = 0.0273\n", "")
    with pytest.raises(DatasheetError, match="no spread_after_fc"):
        datasheet.read_trim_summary(path)


def test_escape_for_restructuredtext():
    assert datasheet.escape("Kv / (2 pi tau_p0) *not* `code` a|b row_") == \
        r"Kv / (2 pi tau_p0) \*not\* \`code\` a\|b row\_"


def test_missing_runs_fail(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path / "none"), "--output", str(tmp_path / "out")]) == 1
    assert "no sign-off runs at" in capsys.readouterr().err
    (tmp_path / "runs" / "gerstrip").mkdir(parents=True)
    assert datasheet.main(["--runs", str(tmp_path / "runs"), "--output", str(tmp_path / "out")]) == 1
    assert "no run of signoff/gerstrip_crossings.toml" in capsys.readouterr().err


# Model table inputs

def test_output_noise_of_a_noise_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("enc_e = 1950.46\n# output noise 15004.9 uV rms\nNote: done\n")
    assert datasheet.read_output_noise(log) == pytest.approx(15004.9)
    log.write_text("enc_e = 1950.46\n")
    with pytest.raises(DatasheetError):
        datasheet.read_output_noise(log)
    log.write_text("# output noise 15,004.9 uV rms\n")
    with pytest.raises(DatasheetError):
        datasheet.read_output_noise(log)


def test_views_of_the_block_benches():
    configuration = datasheet.read_configuration(ROOT / "signoff" / "gerstrip64.toml")
    assert datasheet.bench_cells(configuration, "logic") == []
    assert datasheet.bench_cells(configuration, "bank") == ["gerstrip_biasbank"]
    assert "gerstrip_thrdac" in datasheet.bench_cells(configuration, "count")
    assert not datasheet.bench_uses_blocks(configuration, "flow")
