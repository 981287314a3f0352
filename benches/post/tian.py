#!/usr/bin/env python3
"""Loop gain by Tian's double injection, and each loop's phase margin.

The loops deck breaks a loop at one wire with a probe: a voltage source Vprb
from the driver side x to the load side y (V(y) - V(x) = injected voltage) and
a current source Iprb into x. For each loop it runs two .ac analyses and writes
one file tian_<group>_<loop>_<gain>.txt with ngspice's wrdata: three complex
vectors, each as (frequency, real, imaginary):

    vx = V(x) and vy = V(y) with 1 V injected (current source at 0),
    ip = I(Vprb) with 1 A injected into x (voltage source at 0).

With the voltage return ratio Tv = -vx/vy and the current return ratio
Ti = ix/iy, where ix = 1 + ip flows from the junction into the driver side and
iy = -ip into the load side, the loop gain (return ratio) is

    T = (Tv*Ti - 1) / (Tv + Ti + 2)        (Middlebrook, Tian et al.)

which is positive at low frequency for negative feedback. The phase margin is
180 deg + angle(T) at each frequency where |T| falls through 1; the worst is kept.

Group "bias" and "local" files give pm_<loop>_<gain>; the smallest of a group is
pm_bias_deg or pm_local_deg. A "nest" file tian_nest_<a>-<b>_<gain>.txt holds
loop b measured with loop a open at AC; with the "local" file of loop a (loop a
measured with b closed) it gives the two loops together, (1 + Ta)(1 + Tb) - 1,
whose margin counts in pm_local_deg too (loops a and b acting on one node).

Usage: tian.py [FOLDER]   (default $SIGNOFF_DIR). Exits 1 on a missing,
garbled or undecided input.
"""
import glob
import os
import re
import sys

import numpy as np

NAME = re.compile(r"tian_(bias|local|nest)_([A-Za-z0-9]+(?:-[A-Za-z0-9]+)?)_([A-Za-z0-9]+)\.txt$")


class Undecided(Exception):
    pass


def read_probe(path):
    """(f, vx, vy, ip) from a wrdata file of three complex vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Undecided(f"{path}: not numbers ({error})")
    if data.shape[0] < 3 or data.shape[1] != 9:
        raise Undecided(f"{path}: expected 9 columns (3 complex vectors), got {data.shape[1]} in {data.shape[0]} rows")
    f = data[:, 0]
    if not (np.allclose(data[:, 3], f) and np.allclose(data[:, 6], f)) or np.any(np.diff(f) <= 0):
        raise Undecided(f"{path}: the three vectors do not share one rising frequency scale")
    vx = data[:, 1] + 1j * data[:, 2]
    vy = data[:, 4] + 1j * data[:, 5]
    ip = data[:, 7] + 1j * data[:, 8]
    if not np.all(np.isfinite(vx * vy * ip)):
        raise Undecided(f"{path}: a value is not finite")
    return f, vx, vy, ip


def return_ratio(vx, vy, ip):
    tv = -vx / vy
    ti = (1 + ip) / (-ip)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, t):
    """Smallest 180 + angle(T) in degrees where |T| falls through 1.

    A loop whose |T| stays below 1 over the whole sweep has no crossover and
    gets 180. One that is still above 1 at the top of the sweep is undecided."""
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[0] / 360.0)  # start within +-180 deg
    if mag[-1] >= 1:
        raise Undecided("|T| is still above 1 at the highest frequency: extend the sweep")
    falls = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(falls) == 0:
        return 180.0, None
    margins = []
    for k in falls:
        # interpolate on log |T| against log f
        a, b = np.log(mag[k]), np.log(mag[k + 1])
        s = a / (a - b)
        margins.append((180.0 + phase[k] + s * (phase[k + 1] - phase[k]),
                        float(np.exp(np.log(f[k]) + s * (np.log(f[k + 1]) - np.log(f[k]))))))
    pm, fc = min(margins)
    pm = (pm + 180.0) % 360.0 - 180.0  # a margin is within +-180 deg
    return pm, fc


def analyse(folder):
    paths = sorted(glob.glob(os.path.join(folder, "tian_*.txt")))
    if not paths:
        raise Undecided(f"no tian_*.txt files in {folder}")
    loops = {}
    for path in paths:
        match = NAME.search(os.path.basename(path))
        if not match:
            raise Undecided(f"{path}: name is not tian_<bias|local|nest>_<loop>_<gain>.txt")
        group, loop, gain = match.groups()
        f, vx, vy, ip = read_probe(path)
        loops[(group, loop, gain)] = (f, return_ratio(vx, vy, ip))
    lines, worst = [], {"bias": [], "local": []}
    for (group, loop, gain), (f, t) in sorted(loops.items()):
        if group == "nest":
            first, second = loop.split("-")
            if ("local", first, gain) not in loops:
                raise Undecided(f"nest {loop} at {gain}: no local file for loop {first}")
            fa, ta = loops[("local", first, gain)]
            if len(fa) != len(f) or not np.allclose(fa, f):
                raise Undecided(f"nest {loop} at {gain}: frequency scales differ")
            t = (1 + ta) * (1 + t) - 1
            name, group = f"{first}{second}", "local"
        else:
            name = loop
        pm, fc = phase_margin(f, t)
        worst[group].append(pm)
        where = f" at {fc / 1e6:.4g} MHz" if fc else " (|T| < 1 everywhere)"
        lines.append(f"pm_{name}_{gain} = {pm:.3f}")
        lines.append(f"* loop {name} at {gain} gain: phase margin {pm:.1f} deg{where}, |T| at the lowest frequency {abs(t[0]):.3g}")
    for group in ("bias", "local"):
        if worst[group]:
            lines.append(f"pm_{group}_deg = {min(worst[group]):.3f}")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tian.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = analyse(folder)
    except (Undecided, OSError) as error:
        print(f"tian.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
