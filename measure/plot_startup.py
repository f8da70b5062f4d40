"""Plot of a start-up run: the CH2 output, the filter output and the trim code."""

import sys

from .waveform import MeasureError, read_table


def main(source, target, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_table(source)
    t = data["time"] * 1e3
    code = sum((data[f"code{bit}"] > data["en"].max() / 2) * (1 << bit) for bit in range(5))
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(t, data["ch2"] * 1e3, linewidth=0.5)
    axes[0].set_ylabel("CH2 out (mV)")
    axes[1].plot(t, data["out"] * 1e3, linewidth=0.8)
    axes[1].set_ylabel("filter out (mV)")
    axes[2].step(t, code, where="post")
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (ms)")
    figure.suptitle(f"Start-up transient, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m measure.plot_startup DATA PNG RUN")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"error: {error}")
