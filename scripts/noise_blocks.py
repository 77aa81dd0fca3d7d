"""Input-referred noise of the filter by block, from ngspice's per-device noise densities.

Reads the noise1 plot of a noise analysis made with a points-per-summary argument (one
onoise_<device> vector per noise generator) at one frequency, written as an ASCII raw file.
Prints "noise_<block>_nv = value" for each block, referred to the differential input.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# outside the op-amps: bench parts and the filter's passives, by device path
PASSIVES = [
    ("source", re.compile(r"rsrc[pn]$")),
    ("vcm_divider", re.compile(r"rvcm(top|bot)$")),
    ("adc", re.compile(r"radc[pn]$")),
    ("sallen_key_r", re.compile(r"xdut\.xr[12][ab][pn]\.")),
    ("rf_rg", re.compile(r"xdut\.xr[fg][12][pn]?\.")),
    ("riso", re.compile(r"xdut\.xriso[pn]\.")),
    ("capacitors", re.compile(r"xdut\.(xc[12][pn]|xcg[12][pn])\.")),
]

# inside op-amp n, by instance of the core; anything else of the core (an extracted netlist)
# counts as core<n>
CORE = re.compile(r"xdut\.xa([12])\.xcore\.([a-z0-9]+)[._]")
CORE_BLOCKS = {"xfdb1": "fdb_in", "xfdb2": "fdb_out", "xmirror": "xzmirror", "xcmx": "cmfb",
               "xcmz": "cmfb_z", "xcmo": "cmfb", "xbias": "bias", "xczp": "cz", "xczn": "cz"}
CORE_PATH = re.compile(r"xdut\.xa([12])\.")

# ngspice's own summary vectors
SUMMARY = ("frequency", "inoise_spectrum", "onoise_spectrum")

# largest mismatch allowed between the summed devices and the total, in per cent of power
CONSISTENCY_PCT = 1.0


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file of real vectors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    header = {}
    position = 0
    while position < len(lines) and lines[position] != "Variables:":
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    if position == len(lines) or "No. Variables" not in header or "No. Points" not in header:
        raise NoiseError(f"{path}: not an ASCII raw file")
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex vectors, a noise plot was expected")
    count = int(header["No. Variables"])
    if int(header["No. Points"]) != 1:
        raise NoiseError(f"{path}: {header['No. Points']} points, one frequency was expected")
    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4 or not fields[1].isdigit():
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    values_at = position + 1 + count
    if values_at >= len(lines) or lines[values_at] != "Values:":
        raise NoiseError(f"{path}: no values")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != count + 1:
        raise NoiseError(f"{path}: {len(tokens) - 1} values for {count} variables")
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    return dict(zip(names, values))


def device_totals(vectors):
    """Each device's total output noise density, leaving out its components."""
    devices = {name[len("onoise_"):]: value for name, value in vectors.items()
               if name.startswith("onoise_") and name not in SUMMARY}
    totals = {}
    for name, value in devices.items():
        parts = name.split("_")
        if any("_".join(parts[:cut]) in devices for cut in range(1, len(parts))):
            continue
        totals[name] = value
    return totals


def block_of(device):
    path = device.split(".", 1)[1] if re.match(r"[a-z]\.", device) else device
    for block, pattern in PASSIVES:
        if pattern.match(path):
            return block
    match = CORE.match(path)
    if match:
        return CORE_BLOCKS.get(match.group(2), "core") + match.group(1)
    match = CORE_PATH.match(path)
    if match:
        return f"core{match.group(1)}"
    raise NoiseError(f"device {device} belongs to no block")


def breakdown(vectors, input_scale):
    """Input-referred density of each block, in nV/rtHz, and the check of the sum."""
    for name in SUMMARY[1:]:
        if name not in vectors:
            raise NoiseError(f"no {name} vector")
    total_out = vectors["onoise_spectrum"]
    total_in = vectors["inoise_spectrum"]
    if total_out <= 0 or total_in <= 0:
        raise NoiseError("the total noise is not positive")
    gain = total_out / total_in / input_scale
    power = {}
    for device, density in device_totals(vectors).items():
        block = block_of(device)
        power[block] = power.get(block, 0.0) + density * density
    if not power:
        raise NoiseError("no per-device noise vectors: run noise with a points-per-summary value")
    summed = sum(power.values())
    mismatch = abs(summed / (total_out * total_out) - 1) * 100
    if mismatch > CONSISTENCY_PCT:
        raise NoiseError(f"the devices sum to {mismatch:.2f} % off the total noise power")
    blocks = {block: math.sqrt(value) / gain * 1e9 for block, value in power.items()}
    return blocks, total_out / gain * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", nargs="?", help="default: noise_devices.raw in $SIGNOFF_DIR")
    parser.add_argument("--input-scale", type=float, required=True,
                        help="the filter's input signal per volt of the noise analysis's source")
    options = parser.parse_args(argv)
    raw = options.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_devices.raw")
    try:
        blocks, total = breakdown(read_raw(raw), options.input_scale)
    except NoiseError as error:
        print(f"noise_blocks: {error}", file=sys.stderr)
        return 1
    for block in sorted(blocks, key=blocks.get, reverse=True):
        share = (blocks[block] / total) ** 2 * 100
        print(f"noise_{block}_nv = {blocks[block]:.4g}")
        print(f"share_{block}_pct = {share:.3g}")
    print(f"noise_total_nv = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
