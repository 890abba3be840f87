"""Sine record spectrum plot"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sine_post  # noqa: E402

SAMPLE_RATE_MHZ = 20.0


def main(record, picture, label):
    print(f"reading {record}")
    cycles, codes = sine_post.read_samples(record)
    power = sine_post.spectrum(codes)
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles - 1])
    frequency = SAMPLE_RATE_MHZ * np.arange(1, len(power) + 1) / len(codes)
    sinad = sine_post.sinad_db(codes, cycles)

    # Draw the spectrum as stems
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency, -120, relative, color="tab:blue")
    axes.plot(frequency, relative, "o", color="tab:blue", markersize=3)
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"{label}: {len(codes)} samples, SINAD {sinad:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: sine_plot.py RECORD PICTURE LABEL", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except sine_post.RecordError as error:
        print(f"sine plot failed: {error}", file=sys.stderr)
        sys.exit(1)
