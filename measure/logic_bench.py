"""Self-checking Icarus bench of the trim logic around the loop model, with its reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "trim_sar_tb"
RTL = "rtl/trim_sar.sv"
MODEL = "model/loop_model.sv"
PARAMS = "runs/model/params_tt.txt"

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


def run(folder, params, model):
    for path, what in ((params, "model parameter file"), (model, "loop model")):
        if not path.is_file():
            raise BenchError(f"the {what} {path} is missing")
    sources = sorted((ROOT / "tb").glob("*.sv")) + [ROOT / RTL, model]
    binary = folder / "logic_bench.vvp"
    tool(["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, sources)], folder, "iverilog.log")
    output = tool(["vvp", "-n", str(binary), f"+model_params={params}"], folder, "vvp.log")
    return parse(output)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--folder", type=Path, help="run by hand in this folder, created if needed, instead of $SIGNOFF_DIR")
    options.add_argument("--params", type=Path, default=ROOT / PARAMS, help=f"model parameters (default {PARAMS})")
    options.add_argument("--model", type=Path, default=ROOT / MODEL, help=f"loop model source (default {MODEL})")
    args = options.parse_args(argv)

    try:
        if args.folder:
            folder = args.folder
            folder.mkdir(parents=True, exist_ok=True)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise BenchError("SIGNOFF_DIR is not set (use --folder to run by hand)")
        figures = run(folder.resolve(), args.params.resolve(), args.model.resolve())
    except BenchError as error:
        print(f"error: logic_bench: {error}")
        sys.exit(1)

    for line in figures.pop("lines"):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
