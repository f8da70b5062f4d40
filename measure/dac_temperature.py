"""Code trimmed at one temperature extreme and held at the other: ripple at the CH2 output there.

Each direction is two simulations. The first trims at its temperature with 9 mV more offset on the
OTA input pair and reads the code when DONE rises. The second holds that code at the other
temperature, with the same offset, and lets the RRL settle from a reset integrator."""

import os
import re
import subprocess
import sys

from .startup import code_at
from .waveform import MeasureError, environment_folder, fourier_amplitude, read_table, read_text as read, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHOP_HZ = 32e3
PERIODS = 10
DIRECTIONS = (("cold_to_hot", -40, 85), ("hot_to_cold", 85, -40))
LEVEL = 0.5


def at_temperature(header, temperature):
    """The sign-off header with its .temp line set to the temperature."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise MeasureError(f"the header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def with_root(text):
    return text.replace("$ROOT", ROOT)


def trimmed_code(data, vdd):
    """The code on the pins at the end of the trim run; DONE must be high there."""
    for name in ("done", "code4", "code3", "code2", "code1", "code0"):
        if name not in data:
            raise MeasureError(f"the trim data has no {name} column")
    if not data["done"][-1] > LEVEL * vdd:
        raise MeasureError("DONE is still low at the end of the trim run")
    return code_at(data, -1, LEVEL * vdd)


def code_parameters(code):
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} is outside 0 to 31")
    return ".param " + " ".join(f"code{bit}={code >> bit & 1}" for bit in range(5)) + "\n"


def ripple_mv(data):
    t = data["time"]
    start = t[-1] - PERIODS / CHOP_HZ
    return fourier_amplitude(t, data["ch2"], CHOP_HZ, start, PERIODS) * 1e3


def simulate(folder, deck_name, template):
    deck = os.path.join(folder, deck_name + ".sp")
    with open(deck, "w") as handle:
        handle.write(with_root(template))
    result = subprocess.run(["ngspice", "-b", deck, "-o", os.path.join(folder, deck_name + ".log")], cwd=folder)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck_name}.sp with exit code {result.returncode}")


def direction(folder, header, netlist, vdd, trim_at, hold_at):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist)
    with open(os.path.join(ROOT, "circuit", "brochop.spice")) as source, open(os.path.join(folder, "brochop.spice"), "w") as target:
        target.write(with_root(source.read()))

    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(at_temperature(header, trim_at))
    simulate(folder, "trim", read(os.path.join(ROOT, "benches", "dac_temperature_trim.spice")))
    code = trimmed_code(read_table(os.path.join(folder, "trim.dat")), vdd)

    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(at_temperature(header, hold_at))
    with open(os.path.join(folder, "code.spice"), "w") as handle:
        handle.write(code_parameters(code))
    simulate(folder, "hold", read(os.path.join(ROOT, "benches", "dac_temperature_hold.spice")))
    return code, ripple_mv(read_table(os.path.join(folder, "hold.dat")))


def main():
    try:
        folder = environment_folder()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("SIGNOFF_VDD is not a supply voltage")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set")
        header, netlist = read(os.environ["SIGNOFF_HEADER"]), read(os.environ["SIGNOFF_NETLIST"])
        figures = {}
        for name, trim_at, hold_at in DIRECTIONS:
            code, ripple = direction(os.path.join(folder, name), header, netlist, vdd, trim_at, hold_at)
            figures[f"{name}_code"] = code
            figures[f"{name}_ripple_mv"] = ripple
        figures["ripple_mv"] = max(figures[f"{name}_ripple_mv"] for name, _, _ in DIRECTIONS)
        report(figures)
    except MeasureError as error:
        print(f"error: dac_temperature: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
