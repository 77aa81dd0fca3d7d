"""Gain, -3 dB frequency and peaking of a differential response in an ngspice ASCII raw file."""

import argparse
import math
import sys

import numpy as np


class RawFileError(ValueError):
    pass


def read_ac_raw(path, vector):
    """Return (frequency, complex values of vector) from an ASCII raw file of one AC plot."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    names = []
    row = 0
    while row < len(lines) and lines[row] != "Variables:":
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    if row == len(lines):
        raise RawFileError("no variable list")
    if "complex" not in header.get("Flags", ""):
        raise RawFileError("not an AC plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError("no variable or point count") from None

    row += 1
    for _ in range(count):
        if row >= len(lines):
            raise RawFileError("variable list cut short")
        fields = lines[row].split()
        if len(fields) < 2:
            raise RawFileError(f"bad variable line: {lines[row]!r}")
        names.append(fields[1])
        row += 1
    if row >= len(lines) or lines[row] != "Values:":
        raise RawFileError("no values section")
    if names[0] != "frequency":
        raise RawFileError("first variable is not frequency")
    if vector not in names:
        raise RawFileError(f"no vector {vector}")

    tokens = " ".join(lines[row + 1:]).split()
    values = np.empty((points, count), dtype=complex)
    position = 0
    for point in range(points):
        if position >= len(tokens) or tokens[position] != str(point):
            raise RawFileError(f"point {point} missing or out of order")
        position += 1
        for column in range(count):
            if position >= len(tokens):
                raise RawFileError(f"file ends inside point {point}")
            real, _, imag = tokens[position].partition(",")
            try:
                values[point, column] = complex(float(real), float(imag))
            except ValueError:
                raise RawFileError(f"bad number {tokens[position]!r}") from None
            position += 1
    if position != len(tokens):
        raise RawFileError("more values than points")

    frequency = values[:, 0].real
    if not np.all(np.isfinite(values)):
        raise RawFileError("non-finite value")
    return frequency, values[:, names.index(vector)]


def figures(frequency, response, reference=100e3):
    """Gain at the reference frequency, -3 dB frequency above it, and peaking, all in dB and Hz."""
    order = np.argsort(frequency)
    frequency = np.asarray(frequency, dtype=float)[order]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("repeated frequency")
    magnitude = 20 * np.log10(np.abs(np.asarray(response)[order]))
    logf = np.log10(frequency)

    if not frequency[0] <= reference <= frequency[-1]:
        raise ValueError("reference frequency outside the sweep")
    gain = float(np.interp(math.log10(reference), logf, magnitude))

    relative = magnitude - gain
    above = np.nonzero((frequency > reference) & (relative < -3))[0]
    if len(above) == 0:
        raise ValueError("response never falls 3 dB below the reference gain")
    last = above[0]
    fraction = (-3 - relative[last - 1]) / (relative[last] - relative[last - 1])
    f3db = 10 ** (logf[last - 1] + fraction * (logf[last] - logf[last - 1]))

    peaking = float(max(0.0, relative[: last + 1].max()))
    return {"gain_db": gain, "f3db_hz": float(f3db), "peaking_db": peaking}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ASCII raw file of the AC run")
    parser.add_argument("--vector", default="vout")
    parser.add_argument("--plot", help="PNG file for the magnitude plot")
    parser.add_argument("--title", default="kawlpf differential response")
    args = parser.parse_args(argv)

    frequency, response = read_ac_raw(args.raw, args.vector)
    result = figures(frequency, response)
    print(f"gain_db = {result['gain_db']:.4f}")
    print(f"f3db_mhz = {result['f3db_hz'] / 1e6:.4f}")
    print(f"peaking_db = {result['peaking_db']:.4f}")

    if args.plot:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
        axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color="tab:blue")
        axes.axvline(result["f3db_hz"], color="gray", linestyle=":")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("differential gain (dB)")
        axes.set_ylim(-80, 15)
        axes.grid(True, which="both", alpha=0.3)
        axes.set_title(args.title, fontsize=10)
        axes.text(0.03, 0.08, f"{result['gain_db']:.2f} dB, f-3dB {result['f3db_hz'] / 1e6:.3f} MHz",
                  transform=axes.transAxes, fontsize=9)
        figure.tight_layout()
        figure.savefig(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
