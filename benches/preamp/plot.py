"""Bode and noise plots of the preamplifier from a signoff run's bench output."""

import argparse
import io
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rotip import revision  # noqa: E402
SCRIPT = "benches/preamp/plot.py"


class PlotError(Exception):
    pass


def columns(path, count, positive=()):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no bench output; run make signoff first")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != count:
            raise PlotError(f"{path}:{number}: expected {count} columns, got {len(words)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        for index in positive:
            if row[index] <= 0:
                raise PlotError(f"{path}:{number}: column {index + 1} must be positive on a log axis")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: empty")
    return list(zip(*rows))


def commit():
    try:
        return revision.commit(ROOT)
    except revision.RevisionError as error:
        raise PlotError(str(error)) from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def unwrapped(angles):
    result = [angles[0]]
    for angle in angles[1:]:
        turns = round((result[-1] - angle) / 360)
        result.append(angle + 360 * turns)
    return result


def bode_curves(run):
    curves = {}
    for corner in CORNERS:
        frequency, real, imaginary = columns(Path(run) / "ac" / corner / "bode.txt", 3, positive=(0,))
        magnitudes = [math.hypot(re, im) for re, im in zip(real, imaginary)]
        if min(magnitudes) <= 0:
            raise PlotError(f"{Path(run) / 'ac' / corner / 'bode.txt'}: zero gain cannot be drawn in dB")
        gain = [20 * math.log10(value) for value in magnitudes]
        angle = unwrapped([math.degrees(math.atan2(im, re)) for re, im in zip(real, imaginary)])
        curves[corner] = frequency, gain, angle
    return curves


def bode(curves):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner, (frequency, gain, angle) in curves.items():
        magnitude.semilogx(frequency, gain, label=corner)
        phase.semilogx(frequency, angle, label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    return figure


def noise_curves(run):
    return {corner: columns(Path(run) / "noise" / corner / "noise.txt", 2, positive=(0, 1)) for corner in CORNERS}


def noise(curves):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, [value * 1e9 for value in density], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    return figure


def target():
    # make exports MAKELEVEL to its recipes, and only the plots target runs this script
    return "make plots" if "MAKELEVEL" in os.environ else "run outside make"


def rendered(figure, title, run, name):
    source = f"{shown(run)}, the bench output of make signoff"
    metadata = {
        "Title": title,
        "Software": f"{SCRIPT} ({target()}), Matplotlib {matplotlib.__version__}",
        "Source": source,
        "Description": f"{title}, drawn by {SCRIPT} ({target()}) from {source}, at commit {name}",
        "Commit": name,
    }
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata=metadata)
    plt.close(figure)
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/preamp/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    # every input and the commit are read before the first file is written, so a failed run
    # leaves the old figures in place
    try:
        gains = bode_curves(arguments.run)
        densities = noise_curves(arguments.run)
        name = commit()
        if not out.is_dir():
            raise PlotError(f"{out}: no such folder")
        images = {
            out / "preamp_bode.png": rendered(bode(gains), "Preamplifier closed-loop gain and phase",
                                              arguments.run, name),
            out / "preamp_noise.png": rendered(noise(densities), "Preamplifier input-referred noise",
                                               arguments.run, name),
        }
        for path, image in images.items():
            path.write_bytes(image)
            print(f"{path}: written by {SCRIPT} ({target()}) from {shown(arguments.run)} at commit {name}")
    except (OSError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
