# Tester's trim procedure on the channel model

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gerstrip import scurve
from gerstrip.trim import CODES, TARGET_FC, TrimError, choose_code, fit_threshold_line, ideal_code
from gerstrip.trimsearch import DEFAULT_CODE, MEASURED_CODES

DEFAULT_RUN = Path("build/signoff/gerstrip")
CORNER = "tt"
FC_PER_ELECTRON = 1.602176634e-4
MIN_SAMPLES = 3

# The discriminator moves four of its ten threshold sink units while out is high
RELEASE_FRACTION = 0.6

# The tester's gate stays open for three peaking times, past the release on the pulse's tail, so a
# second pulse that noise gives there is counted too.
STEP_NS = 0.5
WINDOW_PEAKING_TIMES = 3

# The tester scans code 4 rather than code 0, because at code 0 the threshold is under two noise
# sigma and noise alone fires in about a third of the gates.
SCANNED_CODES = (4, 8, 15)

# scan and run sizes
HIGH_FC = 2.4
POINTS = 25
INJECTIONS = 100
CHANNELS = 1000
SEED = 1
KEPT_SCURVES = 5
BATCH_ROWS = 250_000

# A scan in which noise alone fires in more than a tenth of the injections without charge gives no
# 50 % point. Past that the pedestal swamps the erf, which happens at low codes, where the
# threshold is under two noise sigma.
MAX_OCCUPANCY = 0.1

EDGE_LINE = re.compile(r"^# edge at code (\d+): (\S+) fC$")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    enc_e: float
    peaking_ns: float
    offset_mean_fc: float
    offset_rms_fc: float
    slope_mean_fc: float
    slope_rms_fc: float
    samples: int
    source: str = ""

    @property
    def noise_fc(self):
        return self.enc_e * FC_PER_ELECTRON


def read_value(path, row, where, unit):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise ParameterError(f"{path} is not a csv table: {error}") from None
    if not table or not {"row", "where", "value", "unit"} <= set(table[0]):
        raise ParameterError(f"{path} lacks the columns row, where, value, unit")

    matches = [line for line in table if line["row"] == row and line["where"] == where]
    if len(matches) != 1:
        raise ParameterError(f"{path}: {len(matches)} rows {row} at {where}, need one")
    match = matches[0]
    if match["unit"] != unit:
        raise ParameterError(f"{path}: row {row} at {where} is in {match['unit']!r}, need {unit!r}")
    try:
        value = float(match["value"])
    except (TypeError, ValueError):
        raise ParameterError(f"{path}: row {row} at {where} is not a number: {match['value']!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ParameterError(f"{path}: row {row} at {where} must be positive, got {value}")
    return value


def read_edges(path):
    """Threshold edges of one sample's search log, by code."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None

    edges = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("# edge"):
            continue
        match = EDGE_LINE.match(line)
        try:
            code, value = int(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise ParameterError(f"{path}:{number}: cannot parse {line!r}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: edge is not finite")
        if code in edges:
            raise ParameterError(f"{path}:{number}: second edge at code {code}")
        edges[code] = value

    missing = [code for code in MEASURED_CODES if code not in edges]
    if missing:
        raise ParameterError(f"{path}: no edge at code {', '.join(map(str, missing))}")
    return edges


def read_parameters(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ParameterError(f"no sign-off run at {folder}")
    values = folder / "spec" / "values.csv"
    enc = read_value(values, "enc_stretch", CORNER, "e")
    peaking = read_value(values, "peaking_time", CORNER, "ns")

    # Read the mismatch samples' edges
    logs = []
    trim = folder / "spec" / "trim"
    for sample in trim.glob("tt_sample_*"):
        match = SAMPLE_FOLDER.match(sample.name)
        if match and sample.is_dir():
            logs.append((int(match.group(1)), sample / "command.log"))
    if len(logs) < MIN_SAMPLES:
        raise ParameterError(f"{trim}: {len(logs)} tt_sample folders, need {MIN_SAMPLES}")

    offsets, slopes = [], []
    for _, log in sorted(logs):
        edges = read_edges(log)
        thresholds = [edges[code] for code in MEASURED_CODES]
        try:
            _, slope = fit_threshold_line(MEASURED_CODES, thresholds)
        except TrimError as error:
            raise ParameterError(f"{log}: {error}") from None
        offsets.append(edges[DEFAULT_CODE] - TARGET_FC)
        slopes.append(slope)

    return Parameters(
        enc_e=enc,
        peaking_ns=peaking,
        offset_mean_fc=float(np.mean(offsets)),
        offset_rms_fc=float(np.std(offsets, ddof=1)),
        slope_mean_fc=float(np.mean(slopes)),
        slope_rms_fc=float(np.std(slopes, ddof=1)),
        samples=len(logs),
        source=str(folder),
    )


class Shaper:
    """CR-RC2 pulse and its own stationary noise, sampled every step."""

    def __init__(self, peaking_ns, noise_fc, step_ns=STEP_NS, window_ns=None):
        if not peaking_ns > 0 or not noise_fc >= 0 or not step_ns > 0:
            raise ValueError("the peaking time and step must be positive and the noise not negative")
        tau = peaking_ns / 2
        window_ns = WINDOW_PEAKING_TIMES * peaking_ns if window_ns is None else window_ns
        self.times = np.arange(0.0, window_ns, step_ns)

        # Scale the pulse to 1 per fC at its peak, twice tau
        ratio = self.times / tau
        self.pulse = 0.5 * ratio ** 2 * np.exp(-ratio) / (2 * math.exp(-2))

        # Shape white noise by s tau / (1 + s tau)^3, three lags and a derivative
        drift = (np.eye(3, k=-1) - np.eye(3)) / tau
        source = np.array([[1 / tau], [0.0], [0.0]])
        self.output = np.array([0.0, 1.0, -1.0])
        stationary = lyapunov(drift, source @ source.T)
        gain = noise_fc / math.sqrt(self.output @ stationary @ self.output)

        # Step the state exactly, with the covariance of its increment
        lag = step_ns / tau
        self.transition = math.exp(-lag) * np.array([[1, 0, 0], [lag, 1, 0], [lag ** 2 / 2, lag, 1]])
        increment = stationary - self.transition @ stationary @ self.transition.T
        self.start = gain * np.linalg.cholesky(stationary)
        self.increment = gain * np.linalg.cholesky(increment)

    def noise(self, rows, rng):
        """Noise of independent injections, one array of rows for every time step."""
        transition, increment = self.transition, self.increment
        first, second, third = self.start @ rng.standard_normal((3, rows))
        for index in range(self.times.size):
            if index:
                # Both matrices are lower triangular, so the step is written out to stay off BLAS
                draw = rng.standard_normal((3, rows))
                first, second, third = (
                    transition[0, 0] * first + increment[0, 0] * draw[0],
                    transition[1, 0] * first + transition[1, 1] * second
                    + increment[1, 0] * draw[0] + increment[1, 1] * draw[1],
                    transition[2, 0] * first + transition[2, 1] * second + transition[2, 2] * third
                    + increment[2, 0] * draw[0] + increment[2, 1] * draw[1] + increment[2, 2] * draw[2])
            yield second - third


def lyapunov(drift, source):
    """Covariance P of a stable system, from drift P + P drift^T + source = 0."""
    size = drift.shape[0]
    unity = np.eye(size)
    operator = np.kron(drift, unity) + np.kron(unity, drift)
    return np.linalg.solve(operator, -source.reshape(-1)).reshape(size, size)


def count_pulses(shaper, charges, thresholds, rng):
    """Discriminator pulses for one injection a row, with hysteresis."""
    charges = np.asarray(charges, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    releases = RELEASE_FRACTION * thresholds
    pulses = np.zeros(charges.size, dtype=np.int64)
    high = None
    for pulse, noise in zip(shaper.pulse, shaper.noise(charges.size, rng)):
        signal = charges * pulse + noise

        # A pulse that is already high as the window opens is not counted
        if high is None:
            high = signal > thresholds
            continue
        rising = ~high & (signal > thresholds)
        high = np.where(high, signal > releases, rising)
        pulses += rising
    return pulses


@dataclass
class Channels:
    offset_fc: np.ndarray
    slope_fc: np.ndarray

    @classmethod
    def draw(cls, parameters, count, rng):
        offset = rng.normal(parameters.offset_mean_fc, parameters.offset_rms_fc, count)
        slope = rng.normal(parameters.slope_mean_fc, parameters.slope_rms_fc, count)
        return cls(offset, slope)

    def threshold(self, codes, channels=slice(None)):
        return TARGET_FC + self.offset_fc[channels] + self.slope_fc[channels] * (np.asarray(codes) - DEFAULT_CODE)


@dataclass
class Failure:
    channel: int
    reason: str


@dataclass
class Scan:
    """One charge scan over many channels, each at its own code."""
    label: str
    channels: np.ndarray
    codes: np.ndarray
    thresholds: np.ndarray
    injections: int
    counts: np.ndarray
    fits: list
    near: int
    multiple: int

    @property
    def occupancy(self):
        """Share of the injections without charge (the scan's first point) that fired on noise."""
        return np.minimum(self.counts[:, 0], self.injections) / self.injections

    def fitted(self, name):
        return np.array([getattr(fit, name) if fit else np.nan for fit in self.fits])


def scan(label, shaper, channels, codes, thresholds, charges, injections, noise_fc, rng, failures, chosen=False):
    """Pulse counts (channels by charges) and fits of one charge scan."""
    counts = np.zeros((thresholds.size, charges.size), dtype=np.int64)
    near = multiple = 0
    per_channel = charges.size * injections
    batch = max(1, BATCH_ROWS // per_channel)
    for first in range(0, thresholds.size, batch):
        last = min(first + batch, thresholds.size)
        row_thresholds = np.repeat(thresholds[first:last], per_channel)
        row_charges = np.tile(np.repeat(charges, injections), last - first)
        pulses = count_pulses(shaper, row_charges, row_thresholds, rng)
        counts[first:last] = pulses.reshape(last - first, charges.size, injections).sum(axis=2)

        # Count second pulses within one noise sigma of the threshold
        close = np.abs(row_charges - row_thresholds) <= noise_fc
        near += int(np.count_nonzero(close))
        multiple += int(np.count_nonzero(close & (pulses > 1)))

    result = Scan(label, channels, codes, thresholds, injections, counts, [], near, multiple)
    for row, (channel, code) in enumerate(zip(channels, codes)):
        occupancy = result.occupancy[row]
        try:
            if occupancy > MAX_OCCUPANCY:
                raise scurve.SCurveError(f"in the noise, over {MAX_OCCUPANCY * 100:.0f} % of the injections without "
                                         "charge fire")
            fit = scurve.fit(charges[1:], counts[row, 1:], injections, pedestal=occupancy)
        except scurve.SCurveError as error:
            failures.append(Failure(int(channel), f"{'chosen ' if chosen else ''}code {code}: {error}"))
            fit = None
        result.fits.append(fit)
    return result


@dataclass
class Result:
    parameters: Parameters
    seed: int
    charges: np.ndarray
    offset_fc: np.ndarray
    slope_fc: np.ndarray
    scans: list
    ideal_codes: np.ndarray
    chosen_codes: np.ndarray
    failures: list

    @property
    def channels(self):
        return self.offset_fc.size

    @property
    def codes(self):
        return tuple(SCANNED_CODES)

    @property
    def midpoints(self):
        """50 % points at the measured codes, channels by codes."""
        return np.column_stack([scan.fitted("midpoint") for scan in self.scans[:len(self.codes)]])

    @property
    def widths(self):
        return np.column_stack([scan.fitted("width") for scan in self.scans[:len(self.codes)]])

    def after_trim(self, name):
        values = np.full(self.channels, np.nan)
        last = self.scans[-1]
        values[last.channels] = last.fitted(name)
        return values

    @property
    def trimmed(self):
        """50 % points at the chosen codes."""
        return self.after_trim("midpoint")

    def threshold(self, channels, codes):
        """Threshold of the model channels without noise."""
        return Channels(self.offset_fc, self.slope_fc).threshold(codes, channels)

    @property
    def spread_before_fc(self):
        column = self.midpoints[:, self.codes.index(DEFAULT_CODE)]
        column = column[np.isfinite(column)]
        return float(np.std(column, ddof=1)) if column.size > 1 else float("nan")

    @property
    def spread_after_fc(self):
        trimmed = self.trimmed[np.isfinite(self.trimmed)]
        return float(np.sqrt(np.mean((trimmed - TARGET_FC) ** 2))) if trimmed.size else float("nan")

    @property
    def inside_range(self):
        """Channels whose ideal code the DAC can reach, and channels with an ideal code."""
        ideal = self.ideal_codes[np.isfinite(self.ideal_codes)]
        return int(np.count_nonzero((ideal >= -0.5) & (ideal <= CODES - 0.5))), int(ideal.size)

    def scurves(self, channel):
        """Every S-curve of one channel as (code, counts, fit), fit None where it failed."""
        curves = []
        for scan in self.scans:
            rows = np.flatnonzero(scan.channels == channel)
            for row in rows:
                curves.append((int(scan.codes[row]), scan.counts[row], scan.fits[row]))
        return curves


def run(parameters, channels=CHANNELS, seed=SEED, points=POINTS, injections=INJECTIONS, progress=print):
    """Trim model channels as the tester does, from S-curves at the measured codes."""
    if channels < 2 or points < scurve.MIN_POINTS + 1 or injections < 1:
        raise ValueError(f"need two channels, {scurve.MIN_POINTS + 1} scan points and one injection")
    channel_seed, noise_seed = np.random.SeedSequence(seed).spawn(2)
    model = Channels.draw(parameters, channels, np.random.default_rng(channel_seed))
    rng = np.random.default_rng(noise_seed)
    shaper = Shaper(parameters.peaking_ns, parameters.noise_fc)
    charges = np.linspace(0.0, HIGH_FC, points)
    everyone = np.arange(channels)
    failures = []
    scans = []

    # Scan the measured codes
    for code in SCANNED_CODES:
        progress(f"# scanning code {code}, {channels} channels")
        codes = np.full(channels, code)
        scans.append(scan(f"code {code}", shaper, everyone, codes, model.threshold(codes), charges, injections,
                          parameters.noise_fc, rng, failures))

    # Choose codes from the line through the fitted 50 % points
    midpoints = np.column_stack([item.fitted("midpoint") for item in scans])
    ideal = np.full(channels, np.nan)
    chosen = np.full(channels, -1)
    for channel in everyone:
        fitted = np.isfinite(midpoints[channel])
        codes = np.array(SCANNED_CODES)[fitted]
        try:
            if codes.size < 2:
                raise TrimError("50 % points fitted at fewer than two codes")
            ideal[channel] = ideal_code(codes, midpoints[channel, fitted])
            chosen[channel] = choose_code(codes, midpoints[channel, fitted])
        except TrimError as error:
            failures.append(Failure(int(channel), f"trim: {error}"))

    # Scan again at the chosen codes
    ready = everyone[chosen >= 0]
    progress(f"# scanning the chosen codes, {ready.size} channels")
    scans.append(scan("chosen code", shaper, ready, chosen[ready], model.threshold(chosen[ready], ready),
                      charges, injections, parameters.noise_fc, rng, failures, chosen=True))

    failures.sort(key=lambda failure: failure.channel)
    return Result(parameters, seed, charges, model.offset_fc, model.slope_fc, scans, ideal, chosen, failures)


def share(part, whole):
    return part / whole if whole else float("nan")


def mean(values):
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    return float(np.mean(values)) if values.size else float("nan")


def report(result):
    parameters = result.parameters
    inside, with_code = result.inside_range
    fits = [fit for item in result.scans for fit in item.fits if fit]
    over = sum(fit.over_points for fit in fits)
    points = sum(fit.points for fit in fits)
    last = result.scans[-1]
    width = mean(last.fitted("width"))
    trimmed = int(np.count_nonzero(np.isfinite(result.trimmed)))
    two_codes = int(np.count_nonzero(np.isfinite(result.ideal_codes)
                                     & ~np.all(np.isfinite(result.midpoints), axis=1)))
    lines = [
        f"channels = {result.channels}",
        f"spread_before_fc = {result.spread_before_fc:.4f}",
        f"spread_after_fc = {result.spread_after_fc:.4f}",
        f"inside_range_share = {share(inside, with_code):.4f}",
        f"width_fc = {width:.4f}",
        f"noise_fc = {parameters.noise_fc:.4f}",
        f"multiple_pulse_share = {share(last.multiple, last.near):.5f}",
        f"over_injections_share = {share(over, points):.5f}",
        f"failed_fits = {sum(fit is None for item in result.scans for fit in item.fits)}",
        f"untrimmed_channels = {result.channels - trimmed}",
        f"# 50 % points before trim, rms {result.spread_before_fc:.4f} fC about their mean at code {DEFAULT_CODE}",
        f"# 50 % points after trim, rms {result.spread_after_fc:.4f} fC about {TARGET_FC} fC at the chosen codes",
        f"# {inside} of {with_code} channels need a code from -0.5 to {CODES - 0.5}, {two_codes} of them "
        "found from two codes",
    ]
    chosen = result.chosen_codes[result.chosen_codes >= 0]
    if chosen.size:
        histogram = np.bincount(chosen, minlength=CODES)
        lines.append(f"# channels at codes 0 to {CODES - 1}: {' '.join(map(str, histogram))}")
    lines += [
        f"# at the chosen codes the mean S-curve width is {width:.4f} fC against {parameters.noise_fc:.4f} fC of "
        f"noise ({parameters.enc_e:.0f} e)",
        f"# at the chosen codes {last.multiple} of {last.near} injections within one noise sigma of the "
        "threshold gave more than one pulse",
        f"# {over} of {points} fitted points counted more pulses than injections",
        "# occupancy is the share of injections without charge that fire, threshold the model's own without noise",
        "# scan         channels  fitted  occupancy  50 % point  width   threshold  multiple pulses",
    ]
    for item in result.scans:
        occupancy = item.occupancy if item.channels.size else np.array([])
        lines.append(f"# {item.label:<12}  {item.channels.size:>8}  {sum(map(bool, item.fits)):>6}  "
                     f"{mean(occupancy):>9.4f}  {mean(item.fitted('midpoint')):>10.4f}  "
                     f"{mean(item.fitted('width')):>5.4f}  {mean(item.thresholds):>9.4f}  "
                     f"{item.multiple:>6} of {item.near}")
    lines += failure_lines(result.failures)
    return lines


def failure_lines(failures, width=100):
    """Failed channels, grouped under each reason."""
    groups = {}
    for failure in failures:
        groups.setdefault(failure.reason, []).append(failure.channel)
    lines = []
    for reason, channels in groups.items():
        lines.append(f"# failed, {reason}: {len(channels)} channel{'' if len(channels) == 1 else 's'}")
        line = "#  "
        for channel in channels:
            if len(line) + len(str(channel)) + 1 > width:
                lines.append(line)
                line = "#  "
            line += f" {channel}"
        lines.append(line)
    return lines


def write_csv(result, folder, heading, kept=KEPT_SCURVES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reasons = {}
    for failure in result.failures:
        reasons.setdefault(failure.channel, []).append(failure.reason)
    midpoints = result.midpoints
    widths = result.widths
    trimmed = result.trimmed
    trimmed_widths = result.after_trim("width")

    with open(folder / "channels.csv", "w", newline="") as handle:
        handle.write(f"{heading}\n")
        writer = csv.writer(handle)
        writer.writerow(["channel", "offset_fc", "slope_fc",
                         *(f"midpoint_code{code}_fc" for code in result.codes),
                         *(f"width_code{code}_fc" for code in result.codes),
                         "ideal_code", "chosen_code", "trimmed_fc", "trimmed_width_fc", "failure"])
        for channel in range(result.channels):
            chosen = result.chosen_codes[channel]
            writer.writerow([channel, f"{result.offset_fc[channel]:.5f}", f"{result.slope_fc[channel]:.5f}",
                             *(f"{value:.5f}" for value in midpoints[channel]),
                             *(f"{value:.5f}" for value in widths[channel]),
                             f"{result.ideal_codes[channel]:.3f}", chosen if chosen >= 0 else "",
                             f"{trimmed[channel]:.5f}", f"{trimmed_widths[channel]:.5f}",
                             "; ".join(reasons.get(channel, []))])

    with open(folder / "scurves.csv", "w", newline="") as handle:
        handle.write(f"{heading}\n")
        writer = csv.writer(handle)
        writer.writerow(["channel", "code", "charge_fc", "injections", "count",
                         "fit_midpoint_fc", "fit_width_fc", "fit_pedestal", "fit_probability"])
        for channel in range(min(kept, result.channels)):
            for code, counts, fit in result.scurves(channel):
                probability = fit.probability(result.charges) if fit else np.full(result.charges.size, np.nan)
                for charge, count, value in zip(result.charges, counts, probability):
                    writer.writerow([channel, code, f"{charge:.4f}", result.scans[0].injections, int(count),
                                     f"{fit.midpoint:.5f}" if fit else "", f"{fit.width:.5f}" if fit else "",
                                     f"{fit.pedestal:.4f}" if fit else "", f"{value:.5f}"])


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m gerstrip.trimprocedure",
        description="Threshold trim as the tester runs it, on noisy model channels drawn from a sign-off run.")
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN,
                        help=f"finished sign-off run (default {DEFAULT_RUN})")
    parser.add_argument("--channels", type=count, default=CHANNELS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--points", type=count, default=POINTS,
                        help=f"charges from 0 to {HIGH_FC} fC, the first without charge (default {POINTS})")
    parser.add_argument("--injections", type=count, default=INJECTIONS,
                        help=f"injections a point (default {INJECTIONS})")
    parser.add_argument("--csv", type=Path, metavar="DIR", help="write channels.csv and scurves.csv here")
    parser.add_argument("--output", type=Path, metavar="FILE", help="write the printout here too")
    arguments = parser.parse_args(argv)
    heading = f"# Generated by python3 -m gerstrip.trimprocedure {' '.join(argv)}".rstrip()
    lines = []

    def progress(line):
        lines.append(line)
        print(line, flush=True)

    try:
        parameters = read_parameters(arguments.run)
        step = HIGH_FC / (arguments.points - 1) if arguments.points > 1 else HIGH_FC
        progress(f"# model channels from {parameters.source}: ENC {parameters.enc_e:.0f} e "
                 f"({parameters.noise_fc:.4f} fC) and peaking time {parameters.peaking_ns:.2f} ns at {CORNER}")
        progress(f"# {parameters.samples} samples: offset at code {DEFAULT_CODE} "
                 f"{parameters.offset_mean_fc:+.4f} fC mean, {parameters.offset_rms_fc:.4f} fC rms, "
                 f"slope {parameters.slope_mean_fc:.4f} fC mean, {parameters.slope_rms_fc:.4f} fC rms per code")
        progress(f"# seed {arguments.seed}, charges 0 to {HIGH_FC} fC in {step:.3f} fC steps, "
                 f"{arguments.injections} injections a point, {STEP_NS} ns time steps for "
                 f"{WINDOW_PEAKING_TIMES} peaking times")
        result = run(parameters, arguments.channels, arguments.seed, arguments.points, arguments.injections,
                     progress=progress)
        for line in report(result):
            progress(line)
        if arguments.csv:
            write_csv(result, arguments.csv, heading)
        if arguments.output:
            arguments.output.parent.mkdir(parents=True, exist_ok=True)
            arguments.output.write_text(heading + "\n" + "\n".join(lines) + "\n")
    except (ParameterError, ValueError, OSError) as error:
        print(f"trimprocedure: error: {error}", file=sys.stderr)
        return 1

    # Fail a run that measured no spread, after its failures are written
    if not (math.isfinite(result.spread_before_fc) and math.isfinite(result.spread_after_fc)):
        print("trimprocedure: error: no spread before or after trim, see the failed channels", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
