"""ngspice runs of command benches"""

import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def signoff_netlist():
    """Models and cells that signoff gives a command bench for its corner and sample."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return header + "\n" + netlist


def run(deck):
    """Run a deck in its folder, keep its log beside it, and fail on any ngspice error."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path = deck.with_suffix(".log")
    log_path.write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed on {deck}, see {log_path.name}")
    return log
