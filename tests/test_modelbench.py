# Model bench tests

import numpy as np
import pytest

from gerstrip import model, modelbench
from gerstrip.waveform import WaveformError

FREQUENCY = np.logspace(5, 9, 161)
COLUMNS = ("v(in)", "v(pre)", "v(pre_fb)", "feedback", "v(sh2)")


def open_loop_columns(kv=155.0, tau_p0=4.6e-9, rf=40e3, cf=250e-15, cin=1.8e-12):
    s = 2j * np.pi * FREQUENCY
    v_in = np.full_like(s, 1e-3 * (0.6 - 0.8j))
    v_out = -kv / (1 + s * tau_p0) * v_in
    feedback = v_in * s * (modelbench.DETECTOR + cin)
    v_fb = v_in + feedback * rf / (1 + s * rf * cf)
    v_sh2 = v_out * 30 / ((1 + s * 10e-9) * (1 + s * 4e-9) ** 2 * (1 + s * 1e-9) * (1 + s * 0.5e-9))
    return dict(zip(COLUMNS, (v_in, v_out, v_fb, feedback, v_sh2)))


def write_ac(path, columns):
    names = ["frequency"]
    table = [FREQUENCY]
    for name, values in columns.items():
        names += [name, name]
        table += [values.real, values.imag]
    np.savetxt(path, np.column_stack(table), fmt="%.12e", header=" ".join(names), comments="")
    return path


def test_fit_recovers_the_open_loop(tmp_path):
    fit = modelbench.fit_preamp(write_ac(tmp_path / "preamp_ac.dat", open_loop_columns()))
    preamp = fit["preamp"]
    assert preamp.kv == pytest.approx(155, rel=1e-6)
    assert preamp.tau_p0 == pytest.approx(4.6e-9, rel=1e-6)
    assert preamp.rf == pytest.approx(40e3, rel=1e-6)
    assert preamp.cf == pytest.approx(250e-15, rel=1e-6)
    assert preamp.cin == pytest.approx(1.8e-12, rel=1e-4)
    assert 1 / fit["shaper"][0] == pytest.approx(30, rel=1e-4)


def test_fit_refuses_an_input_capacitance_below_the_detector(tmp_path):
    columns = open_loop_columns(cin=-5e-12)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_preamp(write_ac(tmp_path / "preamp_ac.dat", columns))


def test_fit_needs_every_column(tmp_path):
    columns = open_loop_columns()
    del columns["feedback"]
    with pytest.raises(modelbench.BenchError, match="feedback"):
        modelbench.fit_preamp(write_ac(tmp_path / "preamp_ac.dat", columns))


def test_fit_refuses_a_real_column(tmp_path):
    path = write_ac(tmp_path / "preamp_ac.dat", open_loop_columns())
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines))
    with pytest.raises(modelbench.BenchError, match="complex"):
        modelbench.fit_preamp(path)


def test_fit_refuses_a_garbled_file(tmp_path):
    path = write_ac(tmp_path / "preamp_ac.dat", open_loop_columns())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        modelbench.fit_preamp(path)


def test_prediction_of_a_known_channel():
    preamp = model.Preamp(rf=80e3, tau_f=10e-9, kv=1654, tau_p0=53e-9, cin=0.0)
    # integrators tau_f / RF / ((1 + s tau_f) (1 + s 4 ns)^2), the reference's shaper after ZF
    shaper = np.polymul([16e-18, 8e-9, 1.0], [10e-9, 1.0])[::-1] * 80e3 / 10e-9
    prediction = modelbench.predict(preamp, shaper)
    # the preamplifier inverts, and these integrators do not
    assert prediction["hit"].value < 0
    assert prediction["crosstalk_pct"] == pytest.approx(100 * 0.0296 / 0.329, abs=0.2)
    assert prediction["peaking_ns"] == pytest.approx(23.7, abs=0.3)
    # the reference's shaper gives 0.329 V for one coulomb
    assert prediction["gain_mv_fc"] == pytest.approx(0.329e-15 * 1e3, rel=2e-2)


def test_main_fails_without_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["modelbench"])
    assert modelbench.main() == 1
    assert "error" in capsys.readouterr().err


def test_main_refuses_arguments(monkeypatch):
    monkeypatch.setattr("sys.argv", ["modelbench", "--fast"])
    assert modelbench.main() == 2
