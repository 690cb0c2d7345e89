# Count, resolving-time and readout bench tests

import pytest

from gerstrip import countbench, readoutbench, resolving
from gerstrip.countbench import CountError, count_errors, hit_source, pair_spacing, parse_counts, train


def test_train_holds_one_close_pair_and_two_small_hits():
    windows = train(70.4)
    expected = [window.expected for window in windows]
    assert expected == [1, 1, 0, 1, 2, 0, 1]
    pair = windows[4].hits
    assert pair[1][0] - pair[0][0] == pytest.approx(70.4)
    for window in windows:
        assert all(window.end_ns > time + 200 for time, _ in window.hits)


def test_hit_pulse_carries_its_charge():
    line = hit_source("Ihit", "in_h", [(300.0, 2.0)])
    points = line[line.index("(") + 1:-1].split()
    times = [float(value.rstrip("n")) * 1e-9 for value in points[0::2]]
    currents = [float(value) for value in points[1::2]]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]))
    assert charge == pytest.approx(2e-15, rel=1e-4)


def test_counts_are_read_for_every_window():
    windows = train(70.0)
    log = "".join(f"window {index} counts 0 {window.expected} 0\n" for index, window in enumerate(windows))
    counts = parse_counts(log + "windows done\n", windows)
    assert count_errors(windows, counts) == 0
    with pytest.raises(CountError):
        parse_counts(log, windows)
    with pytest.raises(CountError):
        parse_counts(log.replace("window 3 counts", "window 33 counts") + "windows done\n", windows)


def test_every_wrong_count_is_an_error():
    windows = train(70.0)
    counts = [(0, window.expected, 0) for window in windows]
    counts[4] = (0, 1, 0)
    counts[2] = (1, 1, 0)
    assert count_errors(windows, counts) == 3


def test_pair_needs_a_stated_resolving_time(monkeypatch):
    monkeypatch.setitem(countbench.RESOLVING_NS, "tt", 64.0)
    assert pair_spacing("tt") == pytest.approx(70.4)
    monkeypatch.setitem(countbench.RESOLVING_NS, "tt", 0.0)
    with pytest.raises(CountError):
        pair_spacing("tt")
    with pytest.raises(CountError):
        pair_spacing("nocorner")


def test_least_resolved_spacing_holds_from_there_up():
    spacings = [30, 35, 40, 45]
    assert resolving.least_resolved(spacings, [(0, 1, 0), (0, 2, 0), (0, 1, 0), (0, 2, 0)]) == 45
    assert resolving.least_resolved(spacings, [(0, 1, 0), (0, 2, 0), (0, 2, 0), (0, 2, 0)]) == 35
    assert resolving.least_resolved(spacings, [(0, 2, 0), (0, 2, 0), (0, 2, 0), (0, 1, 0)]) is None
    windows = resolving.pair_windows(spacings)
    assert [window.hits[1][0] - window.hits[0][0] for window in windows] == spacings


def readout_log(words=((1, 3, 2), (0, 2, 0)), changes=0, loaded="loaded dac 66 trims 7 8 9 calen 101"):
    lines = [loaded]
    for exposure, values in enumerate(words, 1):
        lines += [f"exposure {exposure} word {channel} = {value}" for channel, value in enumerate(values)]
    lines.append(f"readout done, code changes {changes}")
    return "\n".join(lines) + "\n"


def test_readout_expects_the_hits_of_each_exposure():
    assert readoutbench.expected_words() == {1: [1, 3, 2], 2: [0, 2, 0]}
    assert readoutbench.links() == (1 << 4 | 7) | (8 << 5) | ((1 << 4 | 9) << 10)


def test_readout_errors_count_words_loads_and_changes():
    assert readoutbench.errors(*readoutbench.parse(readout_log())) == 0
    assert readoutbench.errors(*readoutbench.parse(readout_log(words=((1, 3, 1), (0, 0, 0))))) == 2
    assert readoutbench.errors(*readoutbench.parse(readout_log(changes=3))) == 3
    wrong_load = "loaded dac 65 trims 7 8 8 calen 100"
    assert readoutbench.errors(*readoutbench.parse(readout_log(loaded=wrong_load))) == 3


def test_readout_fails_on_a_short_log():
    with pytest.raises(readoutbench.ReadoutError):
        readoutbench.parse(readout_log().replace("exposure 2 word 2 = 0\n", ""))
    with pytest.raises(readoutbench.ReadoutError):
        readoutbench.parse(readout_log().replace("readout done, code changes 0\n", ""))
