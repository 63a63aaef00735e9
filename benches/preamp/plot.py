"""Bode and noise plots of the preamplifier from a signoff run's bench output."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no bench output; run signoff run signoff/preamp.toml first")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != count:
            raise ValueError(f"{path}:{number}: expected {count} columns, got {len(words)}")
        rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: empty")
    return list(zip(*rows))


def unwrapped(angles):
    result = [angles[0]]
    for angle in angles[1:]:
        turns = round((result[-1] - angle) / 360)
        result.append(angle + 360 * turns)
    return result


def bode(run, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in CORNERS:
        frequency, real, imaginary = columns(Path(run) / "ac" / corner / "bode.txt", 3)
        gain = [20 * math.log10(math.hypot(re, im)) for re, im in zip(real, imaginary)]
        angle = unwrapped([math.degrees(math.atan2(im, re)) for re, im in zip(real, imaginary)])
        magnitude.semilogx(frequency, gain, label=corner)
        phase.semilogx(frequency, angle, label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def noise(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, density = columns(Path(run) / "noise" / corner / "noise.txt", 2)
        axes.loglog(frequency, [value * 1e9 for value in density], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/preamp/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        bode(arguments.run, Path(arguments.out) / "preamp_bode.png")
        noise(arguments.run, Path(arguments.out) / "preamp_noise.png")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
