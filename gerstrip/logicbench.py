"""Readout logic bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path("benches/logic")
RTL_FILES = ("gerstrip_slice.sv", "gerstrip_readout.sv")
MODEL = "readout_model.sv"


@dataclass(frozen=True)
class Run:
    name: str
    top: str
    channels: int
    plusargs: tuple
    figure: str


RUNS = (
    Run("chain4", "readout_tb", 4, ("+seed=1", "+rounds=12", "+saturate"), "failures"),
    Run("chain3", "readout_tb", 3, ("+seed=3", "+rounds=16"), "failures"),
    Run("chain64", "readout_tb", 64, ("+seed=2", "+rounds=4"), "failures"),
    Run("reset64", "reset_tb", 64, (), "reset_unknowns"),
)


class LogicBenchError(RuntimeError):
    pass


def parse_figure(text, name):
    """The one count printed as 'name = N' in a simulation's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise LogicBenchError(f"no '{name} = N' line in the output")
    if len(values) > 1:
        raise LogicBenchError(f"{len(values)} '{name} = N' lines in the output")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicBenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def mismatch_lines(text, limit=10):
    return [line for line in text.splitlines() if "mismatch:" in line or " is x" in line
            or " is z" in line][:limit]


def sources(rtl, top):
    files = [BENCHES / f"{top}.sv"]
    if top == "readout_tb":
        files.append(BENCHES / MODEL)
    files += [rtl / name for name in RTL_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicBenchError(f"missing source {', '.join(missing)}")
    return files


def tool(command, log):
    """Run one tool with its output in log; a missing tool or a non-zero exit raises."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise LogicBenchError(f"{command[0]} is not installed") from error
    log.write_text(" ".join(map(str, command)) + "\n" + result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise LogicBenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(run, rtl, workdir):
    image = workdir / f"{run.name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", image, "-s", run.top,
                       "-P", f"{run.top}.CHANNELS={run.channels}", *sources(rtl, run.top)]
    tool(compile_command, workdir / f"{run.name}.compile.log")
    output = tool(["vvp", "-n", image, *run.plusargs], workdir / f"{run.name}.log")
    return parse_figure(output, run.figure), output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gerstrip.logicbench",
                                     description="Self-checking bench and reset test of the readout logic")
    parser.add_argument("--rtl", type=Path, default=Path("rtl"), help="folder of the RTL (default rtl)")
    parser.add_argument("--workdir", type=Path,
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)

    workdir = arguments.workdir or Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    totals = {"failures": 0, "reset_unknowns": 0}
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        for run in RUNS:
            print(f"# {run.name}: {run.top} with {run.channels} slices", *run.plusargs, flush=True)
            count, output = simulate(run, arguments.rtl, workdir.resolve())
            totals[run.figure] += count
            print(f"# {run.name}: {count} {run.figure.replace('_', ' ')}", flush=True)
            for line in mismatch_lines(output):
                print(f"#   {line}", flush=True)
    except (LogicBenchError, OSError) as error:
        print(f"logicbench: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
