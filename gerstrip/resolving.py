# Resolving time from a spacing scan of 2 fC pairs

import argparse
import os
import sys
from pathlib import Path

from gerstrip.countbench import HIT_FC, CountError, count_windows, windows_of
from gerstrip.model import counting_loss
from gerstrip.ngspice import SimulationError

COARSE_NS = tuple(range(30, 115, 5))
POISSON_RATE_HZ = 1e6


def pair_windows(spacings):
    """One window for each spacing, holding a pair of 2 fC hits on the centre strip."""
    return windows_of([[(0.0, HIT_FC), (spacing, HIT_FC)] for spacing in spacings])


def least_resolved(spacings, counts):
    """Least spacing from which every wider pair of the scan counted twice on the centre, else None."""
    least = None
    for spacing, (_, centre, _) in sorted(zip(spacings, counts), reverse=True):
        if centre != 2:
            break
        least = spacing
    return least


def scan(spacings, vdd, workdir, name):
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    windows = pair_windows(spacings)
    print(f"# {name}: pairs {spacings[0]} to {spacings[-1]} ns apart", flush=True)
    counts = count_windows(windows, vdd, folder)
    for spacing, (left, centre, right) in zip(spacings, counts):
        print(f"# pair {spacing} ns apart: counts {left} {centre} {right}", flush=True)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least spacing at which two 2 fC hits both count")
    parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        coarse = scan(list(COARSE_NS), vdd, workdir, "coarse")
        least = least_resolved(COARSE_NS, coarse)
        if least is None or least == COARSE_NS[0]:
            raise CountError(f"the coarse scan has no edge between {COARSE_NS[0]} and {COARSE_NS[-1]} ns")
        step = COARSE_NS[1] - COARSE_NS[0]
        fine_spacings = list(range(least - step + 1, least))
        fine = scan(fine_spacings, vdd, workdir, "fine")
        resolving = least_resolved(fine_spacings + [least], fine + [(0, 2, 0)]) or least
    except (KeyError, ValueError, OSError, CountError, SimulationError) as error:
        print(f"resolving: error: {error}", file=sys.stderr)
        return 1

    print(f"resolving_ns = {resolving}")
    print(f"loss_1mhz_pct = {100 * counting_loss(POISSON_RATE_HZ, resolving * 1e-9):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
