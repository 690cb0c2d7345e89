"""Trim procedure on the channel model"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gerstrip import trimprocedure
from gerstrip.trim import TARGET_FC
from gerstrip.trimprocedure import (Channels, Failure, ParameterError, Parameters, Result, Scan, Shaper,
                                    count_pulses, failure_lines, read_parameters)

RUN = Path(__file__).parent / "cases" / "signoff_run"

# Edges of the four samples in the test run, codes 0, 8 and 15
EDGES = np.array([
    [0.6054, 1.1194, 1.5692],
    [0.5044, 1.0185, 1.4591],
    [0.3300, 0.8440, 1.2755],
    [0.4218, 0.9542, 1.4132],
])


@pytest.fixture
def run_copy(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


@pytest.fixture(scope="module")
def small_run():
    parameters = read_parameters(RUN)
    return trimprocedure.run(parameters, channels=20, seed=3, injections=40, progress=print)


def test_parameters_of_the_test_run():
    parameters = read_parameters(RUN)
    slopes = [np.polyfit([0, 8, 15], edges, 1)[0] for edges in EDGES]
    assert parameters.enc_e == pytest.approx(1677.27)
    assert parameters.noise_fc == pytest.approx(0.26873, rel=1e-4)
    assert parameters.peaking_ns == pytest.approx(23.425)
    assert parameters.samples == 4
    assert parameters.offset_mean_fc == pytest.approx(np.mean(EDGES[:, 1]) - TARGET_FC)
    assert parameters.offset_rms_fc == pytest.approx(np.std(EDGES[:, 1], ddof=1))
    assert parameters.slope_mean_fc == pytest.approx(np.mean(slopes))
    assert parameters.slope_rms_fc == pytest.approx(np.std(slopes, ddof=1))
    assert 0.06 < parameters.slope_mean_fc < 0.07


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("change, message", [
    (lambda run: shutil.rmtree(run), "no sign-off run"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "cannot read"),
    (lambda run: replace_line(run / "spec" / "values.csv", "enc_stretch,tt", "enc_stretch,ss_hot"),
     "0 rows enc_stretch"),
    (lambda run: replace_line(run / "spec" / "values.csv", "peaking_time,tt,23.425", "peaking_time,tt,fast"),
     "not a number"),
    (lambda run: replace_line(run / "spec" / "values.csv", "1677.27,e", "1677.27,fC"), "need 'e'"),
    (lambda run: replace_line(run / "spec" / "values.csv", "1677.27", "-1677.27"), "positive"),
    (lambda run: replace_line(run / "spec" / "values.csv", "row,where", "name,where"), "lacks the columns"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text() + "enc_stretch,tt,1700,e,schematic\n"), "2 rows enc_stretch"),
    (lambda run: replace_line(run / "spec" / "trim" / "tt_sample_2" / "command.log",
                              "# edge at code 15: 1.4591 fC\n", ""), "no edge at code 15"),
    (lambda run: replace_line(run / "spec" / "trim" / "tt_sample_2" / "command.log",
                              "# edge at code 8: 1.0185 fC", "# edge at code 8: 1.0l85 fC"), "cannot parse"),
    (lambda run: replace_line(run / "spec" / "trim" / "tt_sample_2" / "command.log",
                              "# edge at code 8: 1.0185 fC", "# edge at code 8 1.0185 fC"), "cannot parse"),
    (lambda run: replace_line(run / "spec" / "trim" / "tt_sample_2" / "command.log",
                              "# edge at code 0: 0.5044 fC", "# edge at code 8: 0.5044 fC"), "second edge"),
    (lambda run: replace_line(run / "spec" / "trim" / "tt_sample_2" / "command.log",
                              "# edge at code 15: 1.4591 fC", "# edge at code 15: 0.4591 fC"), "does not rise"),
    (lambda run: (run / "spec" / "trim" / "tt_sample_3" / "command.log").unlink(), "cannot read"),
    (lambda run: [shutil.rmtree(run / "spec" / "trim" / f"tt_sample_{sample}") for sample in (2, 3)],
     "need 3"),
])
def test_missing_or_garbled_run_fails(run_copy, change, message):
    change(run_copy)
    with pytest.raises(ParameterError, match=message):
        read_parameters(run_copy)


def test_missing_run_exits_with_a_message(tmp_path, capsys):
    assert trimprocedure.main(["--run", str(tmp_path / "nowhere"), "--channels", "2"]) == 1
    assert "no sign-off run" in capsys.readouterr().err


def test_pulse_peaks_at_one_per_fc_at_the_peaking_time():
    shaper = Shaper(24.0, 0.0, step_ns=0.25)
    peak = int(np.argmax(shaper.pulse))
    assert shaper.times[peak] == pytest.approx(24.0)
    assert shaper.pulse[peak] == pytest.approx(1.0)
    assert shaper.times[-1] == pytest.approx(3 * 24.0, abs=0.25)


def test_noise_has_the_enc_and_the_filter_correlation():
    tau = 12.0
    shaper = Shaper(2 * tau, 0.25, step_ns=0.5)
    samples = np.array(list(shaper.noise(20000, np.random.default_rng(5))))
    print(f"noise rms {samples[0].std():.4f} and {samples[-1].std():.4f} fC")
    assert samples[0].std() == pytest.approx(0.25, rel=0.03)
    assert samples[-1].std() == pytest.approx(0.25, rel=0.03)

    # Correlation of s tau / (1 + s tau)^3 shaped white noise, from its impulse response
    step = 0.01
    times = np.arange(0.0, 30 * tau, step)
    response = np.gradient(0.5 * (times / tau) ** 2 * np.exp(-times / tau), step)
    lag = 20
    expected = np.sum(response[:-lag * 50] * response[lag * 50:]) / np.sum(response ** 2)
    measured = np.mean(samples[40] * samples[40 + lag]) / np.mean(samples[40] ** 2)
    print(f"correlation at {lag * 0.5} ns {measured:.3f}, expected {expected:.3f}")
    assert measured == pytest.approx(expected, abs=0.03)


class Trace:
    """Shaper stand-in with a drawn pulse and no noise."""

    def __init__(self, pulse):
        self.pulse = np.asarray(pulse, dtype=float)

    def noise(self, rows, rng):
        for _ in self.pulse:
            yield np.zeros(rows)


@pytest.mark.parametrize("dip, pulses", [(0.55, 1), (0.53, 2), (0.95, 1)])
def test_hysteresis_releases_at_sixty_percent_of_the_threshold(dip, pulses):
    trace = Trace([0.0, 0.5, 1.0, dip, 1.0, 0.2, 0.0])
    assert count_pulses(trace, [1.0], [0.9], None).tolist() == [pulses]


def test_pulses_need_the_threshold():
    trace = Trace([0.0, 0.5, 1.0, 0.5, 0.0])
    assert count_pulses(trace, [0.89, 0.91, 2.0], [0.9, 0.9, 0.9], None).tolist() == [0, 1, 1]


def test_output_high_as_the_window_opens_is_not_a_pulse():
    trace = Trace([1.0, 1.0, 0.0, 0.0])
    assert count_pulses(trace, [1.0], [0.5], None).tolist() == [0]


def test_threshold_rises_with_the_code():
    channels = Channels(np.array([0.05, -0.05]), np.array([0.06, 0.07]))
    high, low = TARGET_FC + 0.05, TARGET_FC - 0.05
    assert channels.threshold(8) == pytest.approx([high, low])
    assert channels.threshold(15) == pytest.approx([high + 7 * 0.06, low + 7 * 0.07])
    assert channels.threshold(np.array([0, 15])) == pytest.approx([high - 8 * 0.06, low + 7 * 0.07])


def result_with(trimmed=(), ideal=()):
    parameters = Parameters(1677.27, 23.425, 0.0, 0.08, 0.066, 0.003, 30)
    size = max(len(trimmed), len(ideal))
    empty = np.full((size, 0), 0)
    scans = []
    for code in (0, 8, 15):
        scans.append(Scan(f"code {code}", np.arange(size), np.full(size, code), np.ones(size), 1, empty, [None] * size,
                          0, 0))
    chosen = Scan("chosen code", np.arange(len(trimmed)), np.full(len(trimmed), 8), np.ones(len(trimmed)), 1,
                  empty, [Midpoint(value) for value in trimmed], 0, 0)
    return Result(parameters, 1, np.zeros(3), np.zeros(size), np.zeros(size), scans + [chosen],
                  np.array(ideal, dtype=float), np.full(size, 8), [])


class Midpoint:
    def __init__(self, midpoint):
        self.midpoint = midpoint


@pytest.mark.parametrize("deviation", [[-0.05, -0.05], [-0.1, 0.1], [0.1, -0.1]])
def test_spread_after_trim_is_taken_about_the_target(deviation):
    trimmed = [TARGET_FC + value for value in deviation]
    expected = math.sqrt(np.mean(np.array(deviation) ** 2))
    assert result_with(trimmed=trimmed).spread_after_fc == pytest.approx(expected)
    assert expected > 0.04


@pytest.mark.parametrize("ideal", [[-0.6, 7.0, 15.6, 15.4], [15.4, 15.6, 7.0, -0.6], [-0.4, 16.0, 3.0, -2.0]])
def test_inside_range_counts_each_end(ideal):
    inside = sum(-0.5 <= code <= 15.5 for code in ideal)
    assert result_with(trimmed=[1.0] * 4, ideal=ideal).inside_range == (inside, 4)


@pytest.mark.parametrize("order", [[3, 17, 5], [17, 5, 3]])
def test_every_failed_channel_is_listed_under_its_reason(order):
    reasons = {3: "code 0: in the noise", 5: "trim: slope", 17: "code 0: in the noise"}
    lines = failure_lines([Failure(channel, reasons[channel]) for channel in order])
    text = "\n".join(lines)
    assert "# failed, code 0: in the noise: 2 channels" in text
    assert "# failed, trim: slope: 1 channel" in lines
    noise = lines[lines.index("# failed, code 0: in the noise: 2 channels") + 1].split()[1:]
    assert sorted(map(int, noise)) == [3, 17]


def test_small_run_narrows_the_spread(small_run):
    print(f"spread {small_run.spread_before_fc:.4f} fC before, {small_run.spread_after_fc:.4f} fC after")
    assert small_run.channels == 20
    assert small_run.spread_after_fc < small_run.spread_before_fc
    assert small_run.spread_after_fc < 0.05
    assert np.nanmean(small_run.trimmed) == pytest.approx(TARGET_FC, abs=0.05)


def test_small_run_records_every_failure(small_run):
    failed = {failure.channel for failure in small_run.failures}
    midpoints = small_run.midpoints
    for channel in range(small_run.channels):
        if not np.all(np.isfinite(midpoints[channel])) or not np.isfinite(small_run.trimmed[channel]):
            assert channel in failed


def test_small_run_sees_the_noise(small_run):
    widths = small_run.widths[np.isfinite(small_run.widths)]
    noise = small_run.parameters.noise_fc
    assert 0.7 * noise < np.mean(widths) < 1.2 * noise

    # Noise on the pulse fires before the threshold would
    code8 = small_run.midpoints[:, 1]
    thresholds = small_run.threshold(np.arange(20), 8)
    assert np.nanmean(code8 - thresholds) < -0.05


def test_same_seed_same_result(small_run):
    again = trimprocedure.run(read_parameters(RUN), channels=20, seed=3, injections=40, progress=print)
    assert np.array_equal(again.chosen_codes, small_run.chosen_codes)
    assert np.array_equal(again.trimmed, small_run.trimmed, equal_nan=True)


def test_scurves_of_one_channel(small_run):
    curves = small_run.scurves(2)
    assert [code for code, _, _ in curves][:3] == [4, 8, 15]
    assert len(curves) == 4
    for code, counts, fit in curves:
        assert counts.shape == small_run.charges.shape


def test_main_writes_the_printout_and_tables(tmp_path, capsys):
    output = tmp_path / "result.txt"
    arguments = ["--run", str(RUN), "--channels", "3", "--injections", "10", "--output", str(output),
                 "--csv", str(tmp_path / "csv")]
    assert trimprocedure.main(arguments) == 0
    printed = capsys.readouterr().out
    lines = output.read_text().splitlines()
    assert lines[0] == "# Generated by python3 -m gerstrip.trimprocedure " + " ".join(arguments)
    assert "\n".join(lines[1:]) == printed.rstrip("\n")
    assert "channels = 3" in lines

    channels = (tmp_path / "csv" / "channels.csv").read_text().splitlines()
    assert channels[0].startswith("# Generated by")
    assert channels[1].startswith("channel,offset_fc,slope_fc,midpoint_code4_fc")
    assert len(channels) == 2 + 3
    scurves = (tmp_path / "csv" / "scurves.csv").read_text().splitlines()
    assert len(scurves) == 2 + 3 * 4 * 25


def flat_parameters(folder=None):
    return Parameters(1677.27, 23.425, 0.0, 0.08, 0.0, 1e-6, 30)


def test_dac_that_does_not_trim_fails_every_channel(tmp_path, monkeypatch, capsys):
    result = trimprocedure.run(flat_parameters(), channels=3, seed=1, injections=10, progress=print)
    assert np.all(result.chosen_codes == -1)
    assert [failure.channel for failure in result.failures if failure.reason.startswith("trim:")] == [0, 1, 2]
    assert math.isnan(result.spread_after_fc)

    # The printout lists the failures and the command exits non-zero
    monkeypatch.setattr(trimprocedure, "read_parameters", flat_parameters)
    output = tmp_path / "flat.txt"
    assert trimprocedure.main(["--channels", "3", "--injections", "10", "--output", str(output)]) == 1
    assert "no spread" in capsys.readouterr().err
    text = output.read_text()
    assert "untrimmed_channels = 3" in text
    assert text.count("threshold does not rise") == 3
