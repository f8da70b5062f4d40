"""Self-checking Icarus bench of the trim logic around the loop model, with its reset test.

The model's parameters come from the block simulations of the loop model bench, run here at the
corner that signoff gives (tt)."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import model
from .waveform import MeasureError, read_text

ROOT = Path(__file__).resolve().parents[1]
TOP = "trim_sar_tb"
RTL = "rtl/trim_sar.sv"
MODEL = "model/loop_model.sv"

CASE = re.compile(r"(PASS|FAIL) (\w+): (.*)")
UNKNOWN = re.compile(r"UNKNOWN (\w+) (\d+)")
END = re.compile(r"END cases (\d+) failures (\d+) unknown_outputs (\d+)")


class BenchError(Exception):
    """A bench that did not run or printed what can't be read."""


def parse(text):
    """Case lines, unknown-output counts and the end line, as the bench prints them."""
    cases, unknown, end = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if end is not None:
            raise BenchError(f"line {number} follows the end line: {line!r}")
        if match := CASE.fullmatch(line):
            result, name, reason = match.groups()
            if name in cases:
                raise BenchError(f"line {number}: case {name} is reported twice")
            cases[name] = (result, reason)
        elif match := UNKNOWN.fullmatch(line):
            if match[1] in unknown:
                raise BenchError(f"line {number}: unknown outputs of {match[1]} are reported twice")
            unknown[match[1]] = int(match[2])
        elif match := END.fullmatch(line):
            end = tuple(int(value) for value in match.groups())
        else:
            raise BenchError(f"line {number} does not parse: {line!r}")

    if not cases:
        raise BenchError("no case ran")
    if end is None:
        raise BenchError("the bench printed no end line, so it stopped early")
    missing = sorted(set(unknown) - set(cases))
    if missing:
        raise BenchError(f"unknown outputs counted for {', '.join(missing)}, which reported no result")
    figures = {
        "cases": len(cases),
        "failures": sum(result == "FAIL" for result, _ in cases.values()),
        "unknown_outputs": sum(unknown.values()),
    }
    if end != tuple(figures.values()):
        raise BenchError(f"the end line gives {end} for cases, failures and unknown outputs, the lines {tuple(figures.values())}")
    return {"lines": [f"{result} {name}: {reason}" for name, (result, reason) in cases.items()], **figures}


def tool(command, folder, log_name):
    """Runs a tool in the folder, keeps its output there and returns its standard output."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't start {command[0]}: {error.strerror}") from None
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-4:])
        raise BenchError(f"{command[0]} exited with {done.returncode}: {tail}")
    return done.stdout


class Blocks(model.Run):
    """The model bench's block decks in one folder, with a record of each run."""

    def __init__(self, folder, header, netlist):
        super().__init__(str(folder), header, netlist)
        self.runs = []

    def spice(self, deck_name):
        start = time.monotonic()
        text = super().spice(deck_name)
        self.runs.append((deck_name, time.monotonic() - start))
        return text


def make_parameters(folder, header, netlist, corner):
    """Loop-model parameters from the block simulations, written to params.txt in the folder."""
    blocks = Blocks(folder / "blocks", header, netlist)
    path = folder / "params.txt"
    try:
        model.write_parameters(str(path), model.block_parameters(blocks), corner, "python3 -m measure.logic_bench")
    except MeasureError as error:
        raise BenchError(f"model parameters: {error}") from None
    lines = [f"model parameters at {corner} from {len(blocks.runs)} block simulations in {blocks.folder}, written to {path}:"]
    lines += [f"  {name}.sp, {seconds:.0f} s, log {name}.log" for name, seconds in blocks.runs]
    return path, lines


def environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set (run by hand with --folder and --params)")
    try:
        header, netlist = read_text(os.environ["SIGNOFF_HEADER"]), read_text(os.environ["SIGNOFF_NETLIST"])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return Path(os.environ["SIGNOFF_DIR"]), header, netlist, os.environ["SIGNOFF_CORNER"]


def run(folder, params, loop_model):
    for path, what in ((params, "model parameter file"), (loop_model, "loop model")):
        if not path.is_file():
            raise BenchError(f"the {what} {path} is missing")
    sources = sorted((ROOT / "tb").glob("*.sv")) + [ROOT / RTL, loop_model]
    binary = folder / "logic_bench.vvp"
    tool(["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, sources)], folder, "iverilog.log")
    output = tool(["vvp", "-n", str(binary), f"+model_params={params}"], folder, "vvp.log")
    return parse(output)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--folder", type=Path, help="run by hand in this folder, created if needed, with --params")
    options.add_argument("--params", type=Path, help="by hand: a model parameter file, in place of the block simulations")
    options.add_argument("--model", type=Path, default=ROOT / MODEL, help=f"loop model source (default {MODEL})")
    args = options.parse_args(argv)

    try:
        if args.folder or args.params:
            if not (args.folder and args.params):
                raise BenchError("a run by hand needs both --folder and --params")
            folder = args.folder.resolve()
            folder.mkdir(parents=True, exist_ok=True)
            params = args.params.resolve()
            source = [f"model parameters from {params}, given by hand"]
        else:
            folder, header, netlist, corner = environment()
            folder = folder.resolve()
            params, source = make_parameters(folder, header, netlist, corner)
        figures = run(folder, params, args.model.resolve())
    except BenchError as error:
        print(f"error: logic_bench: {error}")
        sys.exit(1)

    for line in source + figures.pop("lines"):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
