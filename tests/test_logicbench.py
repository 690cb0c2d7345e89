"""Readout logic bench"""

import shutil
from pathlib import Path

import pytest

from gerstrip import logicbench
from gerstrip.logicbench import LogicBenchError, main, mismatch_lines, parse_figure

CASES = Path(__file__).parent / "cases" / "logic"
ROOT = Path(__file__).resolve().parents[1]


def case(name):
    return (CASES / name).read_text()


def test_passing_chain_gives_zero():
    assert parse_figure(case("chain_pass.log"), "failures") == 0


def test_failing_chain_gives_its_count_and_lines():
    text = case("chain_latch_fault.log")
    assert parse_figure(text, "failures") == 9
    lines = mismatch_lines(text)
    assert len(lines) == 5
    assert "slice 0 word reads 000d, model latched 000e" in lines[0]


def test_reset_unknowns_are_read():
    text = case("reset_shadow_fault.log")
    assert parse_figure(text, "reset_unknowns") == 8
    assert any("slice sdo[0] is x" in line for line in mismatch_lines(text))


def test_run_without_result_line_is_an_error():
    with pytest.raises(LogicBenchError, match="no 'failures = N' line"):
        parse_figure(case("chain_watchdog.log"), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(LogicBenchError):
        parse_figure(case("chain_pass.log"), "reset_unknowns")


@pytest.mark.parametrize("text", [
    "failures = 0\nfailures = 0\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
])
def test_doubled_or_unparsed_lines_are_errors(text):
    with pytest.raises(LogicBenchError):
        parse_figure(text, "failures")


def test_similar_names_are_not_taken():
    assert parse_figure("word_failures = 3\nfailures = 1\n", "failures") == 1


def test_missing_simulator_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["--workdir", str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert "iverilog is not installed" in captured.err
    assert "failures =" not in captured.out
    assert "reset_unknowns =" not in captured.out


def test_missing_rtl_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["--rtl", str(tmp_path / "none"), "--workdir", str(tmp_path / "run")]) != 0
    assert "missing source" in capsys.readouterr().err


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    slice_file = rtl / "gerstrip_slice.sv"
    slice_file.write_text(slice_file.read_text().replace("endmodule", "endmodul"))
    assert main(["--rtl", str(rtl), "--workdir", str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert "iverilog exited" in captured.err
    assert "failures =" not in captured.out


def skip_compile(tool):
    def run(command, log):
        if command[0] == "iverilog":
            return ""
        return tool(command, log)
    return run


@pytest.mark.skipif(shutil.which("vvp") is None, reason="needs Icarus Verilog")
def test_simulator_crash_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    broken = logicbench.Run("broken", "readout_tb", 3, ("+seed=1", "+rounds=1"), "failures")
    (tmp_path / "broken.vvp").write_text("not an image\n")
    monkeypatch.setattr(logicbench, "tool", skip_compile(logicbench.tool))
    with pytest.raises(LogicBenchError, match="vvp exited"):
        logicbench.simulate(broken, ROOT / "rtl", tmp_path)
