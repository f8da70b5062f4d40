"""Sum of simulation run times under a sign-off build folder, from each run folder's file times."""

import os
import sys

MARKERS = ("run.sp", "command.log.cmd")


def run_seconds(folder):
    """From the deck or command line written at the start to the last file written in the folder."""
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in MARKERS if os.path.exists(os.path.join(folder, name))]
    if not starts:
        raise ValueError(f"{folder} holds no run")
    last = max(os.path.getmtime(os.path.join(root, name)) for root, _, names in os.walk(folder) for name in names)
    return last - min(starts)


def run_folders(top):
    for root, _, names in os.walk(top):
        if any(marker in names for marker in MARKERS):
            yield root


def main(top):
    if not os.path.isdir(top):
        sys.exit(f"error: {top} is not a folder")
    folders = sorted(run_folders(top))
    if not folders:
        sys.exit(f"error: no run folders under {top}")
    total = sum(run_seconds(folder) for folder in folders)
    print(f"runs = {len(folders)}")
    print(f"run_minutes = {total / 60:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m measure.run_times BUILD_FOLDER")
    main(sys.argv[1])
