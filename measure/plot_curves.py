"""Datasheet curves: gain against frequency and input noise density, from the curves bench."""

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_table

CHOP_HZ = 32e3


def density_at(data, frequency):
    """Input noise density at a frequency, interpolated on a log scale."""
    f, density = data["frequency"], data["density_nv"]
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"the noise data does not reach {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(density))))


GAIN_SETTINGS = ("40", "46", "54", "60")


def gain_file(text):
    """A --gain argument, SETTING=PATH, as (setting, path); the setting is a gain step in dB."""
    setting, sep, path = text.partition("=")
    if not sep or not path:
        raise MeasureError(f"--gain {text!r}: give SETTING=PATH, for example 40=gain_ac_40.dat")
    if setting not in GAIN_SETTINGS:
        raise MeasureError(f"--gain {text!r}: the setting must be one of {', '.join(GAIN_SETTINGS)} (dB)")
    return setting, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the datasheet curves")
    parser.add_argument("--gain", required=True, action="append",
                        help="SETTING=PATH, the gain_ac_SETTING.dat of the curves bench; once a setting")
    parser.add_argument("--gain-run", required=True, help="the run that made it, for the title")
    parser.add_argument("--noise", required=True, help="noise_density.dat of the curves bench")
    parser.add_argument("--noise-run", required=True, help="the run that made it, for the title")
    parser.add_argument("--out-gain", required=True)
    parser.add_argument("--out-noise", required=True)
    args = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        gains = {}
        for text in args.gain:
            setting, path = gain_file(text)
            if setting in gains:
                raise MeasureError(f"--gain names the {setting} dB setting twice")
            gains[setting] = read_table(path)
            for name in ("frequency", "gain_db", "phase_deg"):
                if name not in gains[setting]:
                    raise MeasureError(f"{path} has no {name} column")
        noise = read_table(args.noise)
        for name in ("frequency", "density_nv"):
            if name not in noise:
                raise MeasureError(f"{args.noise} has no {name} column")
        chopped = density_at(noise, CHOP_HZ)
    except MeasureError as error:
        sys.exit(f"error: {error}")

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for setting in sorted(gains, key=int):
        gain = gains[setting]
        axes[0].semilogx(gain["frequency"], gain["gain_db"], label=f"{setting} dB setting")
        axes[1].semilogx(gain["frequency"], gain["phase_deg"])
    axes[0].set_ylabel("gain (dB)")
    axes[0].grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Bridge to filter output, choppers held\n{args.gain_run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out_gain, dpi=80)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(noise["frequency"], noise["density_nv"], label="choppers held")
    axis.axhline(chopped, color="tab:red", linewidth=0.8, label=f"chopped estimate, {chopped:.1f} nV/rtHz")
    axis.axvline(CHOP_HZ, color="gray", linewidth=0.5, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"Input-referred noise density, estimate from .noise\n{args.noise_run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out_noise, dpi=80)


if __name__ == "__main__":
    main()
