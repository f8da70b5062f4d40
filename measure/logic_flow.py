"""Stock OpenROAD flow on the trim logic: slack at the slow and fast corners, route violations, cells and die area."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.sh"
CORNERS = ("slow", "fast")
FINAL = "logs/6_report.json"
ROUTE = "logs/5_2_route.json"

# The metrics file rounds to six digits, so the flow's own worst slack is
# compared with the corners' within this margin.
ROUNDING_NS = 0.01


class FlowError(Exception):
    """A flow that failed, or metrics that are missing or can't be read."""


def load(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} does not parse: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics object")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value != int(value) or value < 0:
        raise FlowError(f"{key} in {path} is not a count: {value!r}")
    return int(value)


def read_figures(final_path, route_path):
    """Figures from the final metrics and the detailed router's metrics."""
    final = load(final_path)
    route = load(route_path)

    figures = {}
    for check in ("setup", "hold"):
        slacks = {corner: number(final, f"finish__timing__{check}__ws__corner:{corner}", final_path) for corner in CORNERS}
        worst = min(slacks.values())
        overall = number(final, f"finish__timing__{check}__ws", final_path)
        if overall < worst - ROUNDING_NS:
            raise FlowError(f"the flow's worst {check} slack {overall} ns is below every corner's ({worst} ns)")
        figures[f"{check}_slack_ns"] = worst
        for corner, slack in slacks.items():
            figures[f"{check}_slack_{corner}_ns"] = slack

    figures["route_violations"] = count(route, "detailedroute__route__drc_errors", route_path)
    figures["cells"] = count(final, "finish__design__instance__count", final_path)
    figures["die_area_um2"] = number(final, "finish__design__die__area", final_path)
    if figures["die_area_um2"] <= 0:
        raise FlowError(f"the die area in {final_path} is not positive")
    return figures


def run_flow(folder):
    """Runs the flow afresh in folder/flow, so that no step is taken from an earlier run."""
    work = folder / "flow"
    log = folder / "flow.log"
    try:
        if work.exists():
            shutil.rmtree(work)
    except OSError as error:
        raise FlowError(f"can't clear {work}: {error.strerror}") from None
    with open(log, "w") as output:
        try:
            done = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"can't start {SCRIPT}: {error.strerror}") from None
    if done.returncode != 0:
        tail = " | ".join(log.read_text(errors="replace").strip().splitlines()[-4:])
        raise FlowError(f"the flow exited with {done.returncode} (log {log}): {tail}")
    return work


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--folder", type=Path, help="run by hand in this folder, created if needed, instead of $SIGNOFF_DIR")
    args = options.parse_args(argv)

    try:
        if args.folder:
            folder = args.folder
            folder.mkdir(parents=True, exist_ok=True)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise FlowError("SIGNOFF_DIR is not set (use --folder to run by hand)")
        work = run_flow(folder.resolve())
        figures = read_figures(work / FINAL, work / ROUTE)
    except FlowError as error:
        print(f"error: logic_flow: {error}")
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
