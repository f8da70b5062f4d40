"""Loop model against the transistors: RRL ripple suppression at the CH2 output, code forced to 17."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

from . import core_ripple
from .waveform import MeasureError, crossing, environment_folder, fourier_amplitude, read_table, read_text as read, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHOP_HZ = 32e3
PERIOD = 1 / CHOP_HZ
PERIODS = 10
CODE = 17
RELEASE = 20e-6
OFF_STOP = 12 * PERIOD
# The RRL leaves reset with a time constant near 0.13 ms at tt. A 2 ms run there read 58.6 uV of
# ripple over its last ten periods and 59.4 uV over the ten ending at 1.75 ms.
ON_STOP = 1.75e-3
STEPS_PER_PERIOD = 256
SAMPLES_PER_PERIOD = 256
LINEAR = 0.5  # amplifier output below which its points are fitted, V
TAU_BAND = (1e3, 20e3)  # where the amplifier's phase lag is read as a delay, Hz
GM_FIT = 0.1  # integrator output window fitted for gm's slope, V

PARAMETER_ORDER = (
    "amp_gain", "amp_tau_s", "gm1_s", "dac_step_v", "gm_s", "gm_current_a", "rint_ohm", "cint_f",
    "int_gain", "int_offset_v", "int_swing_v", "filter_f0_hz", "filter_q", "steps_per_period",
)


def with_root(text):
    return text.replace("$ROOT", ROOT)


def echoed(log_text, names, source):
    """Values printed by a deck as 'name = number' lines."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{source} prints {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{source} prints {name} = {found[0]}, not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{source} prints {name} = {found[0]}")
    return values


# amplifier and DAC

def null_and_slope(data, source):
    """The bridge voltage that nulls the amplifier output, and the output's slope there, from a
    straight line through the points in the amplifier's linear range."""
    for name in ("v-sweep", "amp"):
        if name not in data:
            raise MeasureError(f"{source} has no {name} column")
    bridge, amp = np.asarray(data["v-sweep"], dtype=float), np.asarray(data["amp"], dtype=float)
    crossing(bridge, amp)
    linear = np.abs(amp) <= LINEAR
    if np.count_nonzero(linear) < 3:
        raise MeasureError(f"{source} has fewer than 3 points with the amplifier output within {LINEAR:g} V")
    slope, intercept = np.polyfit(bridge[linear], amp[linear], 1)
    return float(-intercept / slope), float(slope)


def points(log_text):
    """Bridge points printed by model_amp as 'point CODE BRIDGE AMP' lines, by code."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        try:
            code, bridge, amp = int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise MeasureError(f"model_amp prints a garbled point line: {line}") from None
        if len(fields) != 4 or not (math.isfinite(bridge) and math.isfinite(amp)):
            raise MeasureError(f"model_amp prints a garbled point line: {line}")
        found.setdefault(code, []).append((bridge, amp))
    sweeps = {}
    for code in (CODE, 16, 15):
        if code not in found:
            raise MeasureError(f"model_amp prints no points at code {code}")
        rows = np.array(sorted(found[code]))
        sweeps[code] = {"v-sweep": rows[:, 0], "amp": rows[:, 1]}
    return sweeps


def amplifier(sweeps):
    """Gain, residual at each code and DAC step from bridge sweeps with CH1 and CH2 held.

    Inside the choppers the amplifier sees s * bridge + residual, where s = +1 or -1 is the held
    phase of CH1, so its output nulls at bridge = -s * residual and its slope is s times the gain."""
    nulls, slopes = {}, {}
    for code, data in sweeps.items():
        nulls[code], slopes[code] = null_and_slope(data, f"the sweep at code {code}")
    signs = {code: np.sign(slope) for code, slope in slopes.items()}
    if len(set(signs.values())) != 1 or 0 in signs.values():
        raise MeasureError("the amplifier's slope changes sign between codes")
    phase = signs[CODE]
    residual = {code: -phase * null for code, null in nulls.items()}
    step = residual[16] - residual[15]
    if not step > 0:
        raise MeasureError(f"the residual falls by {-step * 1e3:.3g} mV from code 15 to 16, so the trim would run away")
    return {
        "amp_gain": abs(slopes[CODE]),
        "dac_step_v": step,
        "residual_v": residual[CODE],
        "offset_v": residual[CODE] - step * (2 * CODE - 31) / 2,
    }


def amplifier_tau(frequency, phase):
    """The closed loop's delay, from its phase lag at low frequency: the tau of a one-pole model
    with the same settling area."""
    band = (frequency >= TAU_BAND[0]) & (frequency <= TAU_BAND[1])
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"the AC data has fewer than 3 points from {TAU_BAND[0]:g} to {TAU_BAND[1]:g} Hz")
    omega = 2 * math.pi * frequency[band]
    lag = -np.unwrap(phase)[band]
    lag -= 2 * math.pi * np.round(lag[0] / (2 * math.pi))
    tau = float(np.sum(omega * lag) / np.sum(omega * omega))
    if not tau > 0:
        raise MeasureError(f"the amplifier's phase leads ({tau:g} s), so it has no settling delay")
    return tau


def filter_response(frequency, gain, phase_deg):
    """f0 where the phase passes -90 degrees, and Q as the gain there over the DC gain."""
    f0 = crossing(np.log(frequency), np.asarray(phase_deg) + 90)
    f0 = math.exp(f0)
    at_f0 = float(np.interp(math.log(f0), np.log(frequency), gain))
    if not gain[0] > 0:
        raise MeasureError("the filter passes nothing at its lowest frequency")
    return {"filter_f0_hz": f0, "filter_q": at_f0 / float(gain[0])}


# RRL core

def gm_transfer(data, gm1, swing):
    """gm's slope at zero and the most current it gives within the integrator's swing.

    The sink figure is the current taken from fold_p minus that from fold_n. More current from
    fold_p raises the amplifier output (the DAC sets its codes that way), so a negative loop needs
    a falling sink for a rising integrator output, and gm_s is the slope with its sign turned."""
    for name in ("int", "sink"):
        if name not in data:
            raise MeasureError(f"the gm sweep has no {name} column")
    output, sink = data["int"], data["sink"]
    near = np.abs(output) <= GM_FIT
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"the gm sweep has fewer than 3 points within {GM_FIT:g} V of zero")
    slope = -np.polyfit(output[near], sink[near], 1)[0]
    if not slope > 0:
        raise MeasureError("gm adds to the amplifier output as the integrator output rises, so the RRL is a positive loop")
    inside = np.abs(output) <= swing
    if output.min() > -swing or output.max() < swing:
        raise MeasureError(f"the gm sweep covers {output.min():.3g} to {output.max():.3g} V, not the integrator swing of {swing:.3g} V")
    current = float(np.max(np.abs(sink[inside])))
    return {"gm_s": float(slope), "gm_current_a": current, "gm_range_v": current / gm1}


def integrator_gain(frequency, gain):
    """DC gain of the integrator: the plateau between the loop-break roll-off and the integration."""
    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(gain) - 1:
        raise MeasureError("the integrator gain has no plateau inside the AC sweep")
    return float(gain[peak])


def integrator_swing(high, low):
    if not (high > 0 > low):
        raise MeasureError(f"the integrator rails at {high:.3g} and {low:.3g} V, not on either side of zero")
    return min(high, -low)


def core_floor(still, stepped):
    figures = core_ripple.measure(still, stepped, core_ripple.RELEASE)
    if not figures["integration_per_s"] > 0:
        raise MeasureError("the integrator output falls for a positive CH3 input, so the RRL sign is wrong")
    return figures["null_mv"] * 1e-3, figures["integration_per_s"]


# ripple

def ripple(data, column):
    if column not in data:
        raise MeasureError(f"the data has no {column} column")
    t = data["time"]
    start = t[-1] - PERIODS * PERIOD
    return fourier_amplitude(t, data[column], CHOP_HZ, start, PERIODS)


def suppression_db(off, on):
    if not (off > 0 and on > 0):
        raise MeasureError(f"ripples of {off:g} and {on:g} V give no suppression")
    return 20 * math.log10(off / on)


def comparison(transistor_off, transistor_on, model_off, model_on):
    transistor = suppression_db(transistor_off, transistor_on)
    model = suppression_db(model_off, model_on)
    return {
        "suppression_error_db": model - transistor,
        "transistor_suppression_db": transistor,
        "model_suppression_db": model,
        "transistor_ripple_off_mv": transistor_off * 1e3,
        "transistor_ripple_on_mv": transistor_on * 1e3,
        "model_ripple_off_mv": model_off * 1e3,
        "model_ripple_on_mv": model_on * 1e3,
    }


# parameter file

def write_parameters(path, parameters, corner, command="python3 -m measure.model"):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [
        f"# Generated by {command} from block simulations at corner {corner}; do not edit.",
        "# SI units. Residuals and int_offset_v are differential; int_offset_v is at the CH3 input.",
    ]
    lines += [f"{name} = {parameters[name]:.6g}" for name in PARAMETER_ORDER]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file back as numbers, with the model's own rules."""
    values = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise MeasureError(f"{path} line {number} is not 'name = value'")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path} line {number}: {match[2]} is not a number") from None
    return values


# simulations

class Run:
    """One folder with the corner's header and cells, in which decks and the model run."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(header)
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(netlist)

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, name, text):
        with open(self.path(name), "w") as handle:
            handle.write(text)

    def spice(self, deck_name):
        deck = self.path(deck_name + ".sp")
        self.write(deck_name + ".sp", with_root(read(os.path.join(ROOT, "benches", deck_name + ".spice"))))
        log = self.path(deck_name + ".log")
        result = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=self.folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        text = read(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {deck_name}.sp with exit code {result.returncode}")
        for pattern in (r"^Error", r"no convergence", r"Cannot alter", r"^Warning: .*timestep too small"):
            if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
                raise MeasureError(f"{deck_name}.log reports '{pattern.strip('^')}'")
        return text


def block_parameters(run):
    """Model parameters from the block decks, in the order they need each other."""
    log = run.spice("model_amp")
    values = echoed(log, ("gm1_s", "fold_level_v"), "model_amp")
    figures = amplifier(points(log))
    ac = read_table(run.path("model_amp_ac.dat"))
    for name in ("frequency", "ch2_gain", "ch2_phase", "filter_gain", "filter_phase"):
        if name not in ac:
            raise MeasureError(f"model_amp_ac.dat has no {name} column")
    figures["amp_tau_s"] = amplifier_tau(ac["frequency"], ac["ch2_phase"])
    figures.update(filter_response(ac["frequency"], ac["filter_gain"], ac["filter_phase"]))
    figures["gm1_s"] = values["gm1_s"]
    figures["fold_level_v"] = values["fold_level_v"]

    run.write("core_level.spice", f".param fold_level={values['fold_level_v']:.6g}\n")
    log = run.spice("model_core_dc")
    values = echoed(log, ("rint_ohm", "swing_high_v", "swing_low_v"), "model_core_dc")
    figures["rint_ohm"] = values["rint_ohm"]
    figures["int_swing_v"] = integrator_swing(values["swing_high_v"], values["swing_low_v"])
    ac = read_table(run.path("model_int_ac.dat"))
    if "int_gain" not in ac:
        raise MeasureError("model_int_ac.dat has no int_gain column")
    figures["int_gain"] = integrator_gain(ac["frequency"], ac["int_gain"])

    run.spice("model_gm")
    figures.update(gm_transfer(read_table(run.path("model_gm.dat")), figures["gm1_s"], figures["int_swing_v"]))

    run.spice("model_core_tran")
    offset, rate = core_floor(read_table(run.path("model_core_0.dat")), read_table(run.path("model_core_1.dat")))
    figures["int_offset_v"] = offset
    figures["cint_f"] = 1 / (rate * figures["rint_ohm"])
    figures["steps_per_period"] = STEPS_PER_PERIOD
    return figures


def transistor_case(run, gm_on):
    case = (" ".join(f"code{bit}={CODE >> bit & 1}" for bit in range(5)) + f" gm_on={gm_on} t_stop={ON_STOP if gm_on else OFF_STOP:.6g}")
    run.write("case.spice", f".param {case}\n")
    run.spice("model_readout")
    return read_table(run.path("readout.dat"))


def compile_model(folder):
    binary = os.path.join(folder, "loop_model.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("loop_model.sv", "loop_model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def model_case(folder, parameters_path, gm_on, offset, stop, binary=None):
    binary = binary or compile_model(folder)
    out = os.path.join(folder, f"model_{'on' if gm_on else 'off'}.dat")
    arguments = [
        f"+model_params={parameters_path}", f"+period_ns={PERIOD * 1e9:.6f}", f"+release_ns={RELEASE * 1e9:.6f}",
        f"+stop_ns={stop * 1e9:.6f}", f"+offset_v={offset:.9e}", "+bridge_v=0", f"+samples_per_period={SAMPLES_PER_PERIOD}",
        f"+code={CODE}", f"+gm={gm_on}", f"+out={out}",
    ]
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise MeasureError(f"the model run failed: {(result.stdout + result.stderr).strip()}")
    return read_table(out)


class Background(threading.Thread):
    """A transistor run beside the block decks, so that at most two simulations run at once."""

    def __init__(self, action):
        super().__init__()
        self.action, self.result, self.error = action, None, None

    def run(self):
        try:
            self.result = self.action()
        except MeasureError as error:
            self.error = error

    def outcome(self):
        self.join()
        if self.error:
            raise self.error
        return self.result


def bench(folder, header, netlist, corner):
    on_run = Run(os.path.join(folder, "on"), header, netlist)
    on = Background(lambda: transistor_case(on_run, 1))
    on.start()
    try:
        blocks = Run(os.path.join(folder, "blocks"), header, netlist)
        parameters = block_parameters(blocks)
        parameters_path = os.path.join(folder, "params.txt")
        write_parameters(parameters_path, parameters, corner)
        transistor_off = ripple(transistor_case(Run(os.path.join(folder, "off"), header, netlist), 0), "ch2")
    finally:
        transistor_on_data = on.outcome()
    transistor_on = ripple(transistor_on_data, "ch2")
    binary = compile_model(folder)
    model_off = ripple(model_case(folder, parameters_path, 0, parameters["offset_v"], OFF_STOP, binary), "ch2")
    model_on = ripple(model_case(folder, parameters_path, 1, parameters["offset_v"], ON_STOP, binary), "ch2")

    figures = comparison(transistor_off, transistor_on, model_off, model_on)
    figures["residual_mv"] = parameters["residual_v"] * 1e3
    figures["offset_mv"] = parameters["offset_v"] * 1e3
    figures["gm_range_mv"] = parameters["gm_range_v"] * 1e3
    figures.update({name: parameters[name] for name in PARAMETER_ORDER})
    return figures


def environment():
    folder = environment_folder()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    return folder, read(os.environ["SIGNOFF_HEADER"]), read(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__)
    parser.add_argument("--params-only", metavar="OUT", help="write the model parameters to OUT and stop")
    parser.add_argument("--from", dest="source", metavar="DIR", help="a signoff run folder of the model bench, for its header.spice and cells.spice")
    parser.add_argument("--corner", help="corner name for the parameter file, with --from")
    arguments = parser.parse_args(argv)
    try:
        if arguments.source:
            if not (arguments.params_only and arguments.corner):
                raise MeasureError("--from needs --params-only and --corner")
            folder = os.path.join(ROOT, "build", "model", f"params_{arguments.corner}")
            header = read(os.path.join(arguments.source, "header.spice"))
            netlist = read(os.path.join(arguments.source, "cells.spice"))
            corner = arguments.corner
        else:
            folder, header, netlist, corner = environment()
        if arguments.params_only:
            parameters = block_parameters(Run(os.path.join(folder, "blocks"), header, netlist))
            write_parameters(arguments.params_only, parameters, corner, "python3 -m measure.model --params-only")
            report({name: parameters[name] for name in PARAMETER_ORDER})
            return
        report(bench(folder, header, netlist, corner))
    except MeasureError as error:
        print(f"error: model: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
