"""Input-referred noise at 32 kHz by block and by device, from a noise bench spectrum file."""

import argparse
import collections
import os
import re
import sys

from .waveform import MeasureError, read_table, read_text

# terms that the kit's device models list under each device
TERMS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}
BY_DEVICE = ("readout xamp", "readout xdac")


def contributions(data):
    """Input-referred noise power of each block of the readout, and of each device of BY_DEVICE."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in data:
            raise MeasureError(f"the spectrum file has no {name} column")
    if data["onoise_spectrum"][0] <= 0 or data["inoise_spectrum"][0] <= 0:
        raise MeasureError("the spectrum has no noise")
    gain = data["onoise_spectrum"][0] / data["inoise_spectrum"][0]
    blocks = collections.defaultdict(float)
    devices = collections.defaultdict(float)
    for name, values in data.items():
        # MOS terms read onoise.m.PATH.TERM, resistor terms onoise_r.PATH_TERM
        if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
            continue
        if name.replace("_", ".").split(".")[-1] in TERMS:
            continue
        path = name[len("onoise."):].split(".")
        if path[0] in ("m", "r"):
            path = path[1:]
        power = (values[0] / gain) ** 2
        if path[0] == "xdut" and len(path) > 2:
            block = "readout " + path[1]
            if block in BY_DEVICE:
                devices[block + " " + path[2]] += power
        elif len(path) > 1:
            block = path[0]
        else:
            block = "bench"
        blocks[block] += power
    if not blocks:
        raise MeasureError("the spectrum file has no device contributions")
    return dict(blocks), dict(devices), float(data["inoise_spectrum"][0] ** 2)


def worst_code(log):
    """The code with the largest noise_uvrms_codeN figure in a noise bench log, and that figure."""
    figures = {int(code): float(value) for code, value in re.findall(r"^noise_uvrms_code(\d+) = (\S+)$", log, re.MULTILINE)}
    if not figures:
        raise MeasureError("the noise log has no noise_uvrms_codeN figure")
    code = max(figures, key=figures.get)
    return code, figures[code]


def table(blocks, devices, total, floor=0.002):
    lines = [f"{'block or device':36s} {'nV/rtHz':>8s} {'power %':>8s}"]
    rows = sorted(list(blocks.items()) + list(devices.items()), key=lambda item: -item[1])
    for key, power in rows:
        if power / total > floor:
            lines.append(f"{key:36s} {power ** 0.5 * 1e9:8.2f} {power / total * 100:8.1f}")
    lines.append(f"{'sum of blocks':36s} {sum(blocks.values()) ** 0.5 * 1e9:8.2f}")
    lines.append(f"{'input-referred at 32 kHz':36s} {total ** 0.5 * 1e9:8.2f} {100:8.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the noise bench, with run.log and noise_codeN.dat")
    args = parser.parse_args()
    try:
        code, figure = worst_code(read_text(os.path.join(args.folder, "run.log")))
        print(f"worst code {code}: {figure:.4g} uVrms")
        print(table(*contributions(read_table(os.path.join(args.folder, f"noise_code{code}.dat")))))
    except MeasureError as error:
        print(f"error: noise table: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
