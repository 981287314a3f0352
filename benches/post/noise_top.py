#!/usr/bin/env python3
"""Largest noise contributors at 5 MHz, referred to the input, from a .noise run.

Reads noise_spectra.raw (ngspice ASCII raw file of the noise1 plot, written by
benches/noise.sp) in FOLDER (default $SIGNOFF_DIR). Each device's output noise
density onoise.<device> (or onoise_<element> for resistors and sources) is
referred to the input by the ratio inoise_spectrum / onoise_spectrum at the
frequency nearest 5 MHz. Prints, in pA/rtHz:

    noise_top<k>_pa = value      (k = 1..5, largest first, with a comment line naming it)
    noise_blk_<block>_pa = value  (root-sum-square over the devices of each instance of vga_top)
    noise_rss_check_pa = value    (root-sum-square over all devices; equals the total)

Exits 1 on a missing or garbled file, or when the devices' sum misses the total by over 2%.
"""
import os
import re
import sys

import numpy as np

PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|rb)|_(1overf|thermal|shot|flicker))$")


class Garbled(Exception):
    pass


def read_raw(path):
    """{vector name: numpy array} of a real ngspice ASCII raw file (one plot)."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        nvars = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(nvars)]
        vstart = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise Garbled(f"{path}: not an ngspice ASCII raw file ({error})")
    numbers = " ".join(lines[vstart:]).split()
    if len(numbers) != npoints * (nvars + 1):
        raise Garbled(f"{path}: {len(numbers)} values where {npoints} points of {nvars} vectors need {npoints * (nvars + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(npoints, nvars + 1)[:, 1:]
    except ValueError as error:
        raise Garbled(f"{path}: {error}")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_totals(vectors):
    """{device: output noise density} for each device's total (its parts left out)."""
    totals = {}
    for name, values in vectors.items():
        if name.startswith("onoise.") or (name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")):
            if not PARTS.search(name):
                totals[name[len("onoise") + 1:]] = values
    return totals


def block_of(device):
    """The instance of vga_top that holds a device: m.x1.xhn.xmn2.m... -> xhn; r... outside -> bench."""
    parts = device.split(".")
    if len(parts) > 2 and parts[0] == "m" and parts[1] == "x1":
        return parts[2]
    return "bench"


def contributors(vectors, at=5e6):
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise Garbled(f"no vector {needed}")
    f = vectors["frequency"]
    k = int(np.argmin(np.abs(np.log(f / at))))
    if abs(np.log(f[k] / at)) > 0.05:
        raise Garbled(f"no point near {at:g} Hz (nearest {f[k]:g} Hz)")
    onoise, inoise = vectors["onoise_spectrum"][k], vectors["inoise_spectrum"][k]
    if not (onoise > 0 and inoise > 0):
        raise Garbled("the total noise is not positive")
    scale = inoise / onoise
    devices = {name: values[k] * scale for name, values in device_totals(vectors).items()}
    if not devices:
        raise Garbled("no device noise vectors")
    rss = float(np.sqrt(sum(v * v for v in devices.values())))
    if abs(rss / inoise - 1) > 0.02:
        raise Garbled(f"the devices add up to {rss:.4g}, the total is {inoise:.4g}")
    return f[k], inoise, devices, rss


def report(vectors, at=5e6, top=5):
    f, total, devices, rss = contributors(vectors, at)
    lines = [f"* input-referred noise at {f / 1e6:.4g} MHz: {total * 1e12:.4g} pA/rtHz"]
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    for k, (name, value) in enumerate(ranked[:top], 1):
        lines.append(f"* top {k}: {name}")
        lines.append(f"noise_top{k}_pa = {value * 1e12:.4g}")
    blocks = {}
    for name, value in devices.items():
        blocks[block_of(name)] = blocks.get(block_of(name), 0.0) + value * value
    for block, square in sorted(blocks.items()):
        lines.append(f"noise_blk_{block}_pa = {np.sqrt(square) * 1e12:.4g}")
    lines.append(f"noise_rss_check_pa = {rss * 1e12:.4g}")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_top.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = report(read_raw(os.path.join(folder, "noise_spectra.raw")))
    except (Garbled, OSError) as error:
        print(f"noise_top.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
