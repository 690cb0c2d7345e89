# Output noise shares of a .noise run

import argparse
import math
import os
import re
import sys

TOTAL = "onoise_total"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
DEVICE_ENTRY = re.compile(r"^onoise_total\.[a-z]\.")
PARTIAL_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_SOURCES = ("_thermal", "_1overf")
KIT_ELEMENT = re.compile(r"^(msky130_fd_pr__\w+|rbody|rhead)$")
SUM_TOLERANCE = 0.01
DEFAULT_COUNT = 5


class NoiseShareError(ValueError):
    pass


def parse_printed(text):
    """Values of a printed noise summary plot ("name = value" lines), by name."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match is None:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise NoiseShareError(f"not a number for {name}: {number!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseShareError(f"{name} is not a finite rms value: {number}")
        values[name.lower()] = value
    return values


def element_entries(values):
    """Each noisy element's total output noise, without its partial sources."""
    entries = {}
    for name, value in values.items():
        if DEVICE_ENTRY.match(name):
            path = name[len(TOTAL) + 3:]
            if path.rsplit(".", 1)[-1] in PARTIAL_SOURCES:
                continue
        elif name.startswith(TOTAL + "_r"):
            path = name[len(TOTAL) + 1:]
            if path.endswith(RESISTOR_SOURCES):
                continue
            path = path[2:] if path.startswith("r.") else path
        else:
            continue
        entries[path] = value
    return entries


def device_of(path):
    """The kit device that an element belongs to: the element's own path unless it is a kit primitive's inside."""
    parent, _, leaf = path.rpartition(".")
    return parent if parent and KIT_ELEMENT.match(leaf) else path


def shares(values):
    """Share of the output noise power for each device, largest first, and the total rms noise."""
    if TOTAL not in values:
        raise NoiseShareError(f"no {TOTAL} in the noise summary")
    total = values[TOTAL]
    if not total > 0:
        raise NoiseShareError(f"{TOTAL} is not positive")
    power = {}
    for path, value in element_entries(values).items():
        device = device_of(path)
        power[device] = power.get(device, 0.0) + value * value
    if not power:
        raise NoiseShareError("no device entries in the noise summary")
    covered = sum(power.values()) / (total * total)
    if abs(covered - 1) > SUM_TOLERANCE:
        raise NoiseShareError(f"device entries add up to {covered * 100:.2f} % of the total noise power, "
                              "so the summary is incomplete or garbled")
    ranked = sorted(power.items(), key=lambda item: (-item[1], item[0]))
    return [(device, 100 * device_power / (total * total)) for device, device_power in ranked], total


def report(ranked, count=DEFAULT_COUNT):
    return "\n".join(f"# noise share {device} {percent:.2f} %" for device, percent in ranked[:count])


def default_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseShareError("no FILE given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "noise_summary.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gerstrip.noiseshare",
        description="Largest shares of the output noise power from a printed .noise summary plot.")
    parser.add_argument("file", nargs="?", help="printed noise2 plot (default $SIGNOFF_DIR/noise_summary.txt)")
    parser.add_argument("--count", type=int, default=DEFAULT_COUNT, help="devices to list")
    arguments = parser.parse_args(argv)

    try:
        path = arguments.file or default_path()
        with open(path) as summary:
            ranked, _ = shares(parse_printed(summary.read()))
    except (OSError, NoiseShareError) as error:
        print(f"noiseshare: error: {error}", file=sys.stderr)
        return 1

    print(report(ranked, arguments.count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
