# Noise counts from the decision spectrum

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gerstrip.model import ELECTRON_FC, ModelError, noise_count_rate
from gerstrip.trim import TARGET_FC

SPECTRUM = "decision_noise.txt"
DECISION = "decision.txt"
DECISION_LINE = re.compile(r"^\s*(sense_per_electron|threshold_volts)\s*=?\s*(\S+)\s*$")


class DarkRateError(ValueError):
    pass


def moments(frequency, density):
    """Zeroth and second moments of a one-sided noise density (V/sqrt(Hz)) on a rising, log-spaced grid.

    The integrands go in as f*S(f) over ln f, which the trapezoid rule follows well on a logarithmic grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.size < 3 or power.shape != frequency.shape:
        raise DarkRateError("the spectrum needs at least three points of frequency and density")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(power)):
        raise DarkRateError("the spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DarkRateError("the spectrum's frequencies do not rise from above zero")
    logarithm = np.log(frequency)
    m0 = np.trapezoid(frequency * power, logarithm)
    m2 = np.trapezoid(frequency ** 3 * power, logarithm)
    if not m0 > 0:
        raise DarkRateError("the spectrum holds no noise")
    return m0, m2


def upcrossing_rate(m0, m2):
    """Rate of upward zero crossings, Rice's sqrt(m2/m0) with moments in hertz."""
    return math.sqrt(m2 / m0)


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of onoise_spectrum."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise DarkRateError(f"{path}:{number}: expected frequency and density, got {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise DarkRateError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise DarkRateError(f"{path} is empty")
    columns = np.array(rows)
    return columns[:, 0], columns[:, 1]


def read_decision(path):
    """Signal per electron and threshold, in volts, at the discriminator's input."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = DECISION_LINE.match(line)
        if match is None:
            if line.strip():
                raise DarkRateError(f"{path}: unread line {line!r}")
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DarkRateError(f"{path}: not a number in {line!r}") from None
    for name in ("sense_per_electron", "threshold_volts"):
        if name not in values:
            raise DarkRateError(f"{path}: no {name}")
    if not values["sense_per_electron"] > 0:
        raise DarkRateError(f"{path}: the signal per electron is not positive")
    return values["sense_per_electron"], values["threshold_volts"]


def figures(frequency, density, volts_per_electron, threshold_volts, nominal_fc=TARGET_FC):
    """Noise at the pair's input and its counts at the nominal threshold.

    The trim sets each channel's threshold for a shaped pulse, so the rate is taken at the nominal
    threshold in charge. The pair's DC offset, threshold_volts, reads lower, because a pulse must
    overdrive the comparator to fire it, and is printed for comparison only.
    """
    m0, m2 = moments(frequency, density)
    sigma_volts = math.sqrt(m0)
    upcrossings = upcrossing_rate(m0, m2)
    sigma_e = sigma_volts / volts_per_electron
    nominal_e = nominal_fc / ELECTRON_FC
    return {
        "decision_sigma_e": sigma_e,
        "zero_crossing_mhz": 2 * upcrossings / 1e6,
        "static_threshold_fc": threshold_volts / volts_per_electron * ELECTRON_FC,
        "threshold_sigmas": nominal_e / sigma_e,
        "dark_rate_khz": noise_count_rate(upcrossings, sigma_e, nominal_e) / 1e3,
    }


def check(folder, threshold_fc):
    """Seeded-noise firings of a darkcheck run against Rice's formula for the noise it was given."""
    folder = Path(folder)
    values = {}
    for line in (folder / "darkcheck_scale.txt").read_text().splitlines():
        name, _, rest = line.partition("=")
        values[name.strip()] = rest.split()
    try:
        source_sigma = float(values["source_sigma"][0])
        base, bottom = (float(value) for value in values["sense_2fc"][:2])
        firings = float(values["firings"][0])
        window_us = float(values["window_us"][0])
    except (KeyError, IndexError, ValueError):
        raise DarkRateError(f"{folder}: darkcheck_scale.txt is incomplete") from None
    rows = []
    for line in (folder / "darkcheck_transfer.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise DarkRateError(f"{folder}: expected four columns in darkcheck_transfer.txt, got {line!r}")
        rows.append([float(field) for field in fields])
    columns = np.array(rows)
    volts_per_electron = (base - bottom) / (2.0 / ELECTRON_FC)
    m0, m2 = moments(columns[:, 0], np.sqrt(columns[:, 1]) * source_sigma)
    sigma_e = math.sqrt(m0) / volts_per_electron
    rate = noise_count_rate(upcrossing_rate(m0, m2), sigma_e, threshold_fc / ELECTRON_FC)
    return {"sigma_e": sigma_e, "threshold_sigmas": threshold_fc / ELECTRON_FC / sigma_e,
            "predicted": rate * window_us * 1e-6, "firings": firings, "window_us": window_us}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise counts at the threshold from the decision spectrum")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--check", metavar="FOLDER", help="compare a darkcheck run's firings with the formula")
    parser.add_argument("--threshold-fc", type=float, default=TARGET_FC, help="threshold of the darkcheck run")
    arguments = parser.parse_args(argv)
    if arguments.check:
        try:
            result = check(arguments.check, arguments.threshold_fc)
        except (OSError, DarkRateError, ModelError) as error:
            print(f"darkrate: error: {error}", file=sys.stderr)
            return 1
        print(f"# noise {result['sigma_e']:.0f} e rms at the pair's input, threshold {arguments.threshold_fc} fC "
              f"at {result['threshold_sigmas']:.3f} sigma")
        print(f"predicted = {result['predicted']:.1f}")
        print(f"firings = {result['firings']:.0f}")
        print(f"window_us = {result['window_us']:.0f}")
        return 0
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise DarkRateError("no run folder given and SIGNOFF_DIR is not set")
        frequency, density = read_spectrum(Path(folder) / SPECTRUM)
        volts_per_electron, threshold_volts = read_decision(Path(folder) / DECISION)
        results = figures(frequency, density, volts_per_electron, threshold_volts)
    except (OSError, DarkRateError, ModelError) as error:
        print(f"darkrate: error: {error}", file=sys.stderr)
        return 1

    print(f"# decision spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, {len(frequency)} points")
    print(f"decision_sigma_e = {results['decision_sigma_e']:.1f}")
    print(f"zero_crossing_mhz = {results['zero_crossing_mhz']:.3f}")
    print(f"# static offset of the pair {results['static_threshold_fc']:.4f} fC, the nominal threshold {TARGET_FC} fC")
    print(f"# nominal threshold {results['threshold_sigmas']:.2f} sigma of the noise at the discriminator's input")
    print(f"dark_rate_khz = {results['dark_rate_khz']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
