"""Block runs of the babyscan_tgc_vga model at one corner, and what they give the model.

Each run is a plain ngspice deck from model/decks/, run in one folder (one thread) with
the corner's header.spice and the cells' netlist cells.spice beside it:
    half.sp   each half alone in its fixture (benches/half_*_fixture.spice):
              the DC steering, the two-port at 1, 5 and 10 MHz, the 5 MHz HD2 phasors
    steer.sp  the steering device's gm/ID against its current
    top.sp    the whole VGA: gain at the five control points, .noise at 0.3, 0.8, 1.3 V;
              the same deck at the specification's supply ends for the row model_gain_vdd
    top_tgc.sp  the whole VGA in TGC mode: gain at the pre-distortion table's eleven codes
A run that fails, or prints less than it must, raises RunFailed.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, HERE)

import noise_top  # noqa: E402  (the noise bench's raw-file reader and per-block split)
import vga  # noqa: E402

HALVES = {"n": ("half_n_fixture.spice", "vop"), "p": ("half_p_fixture.spice", "vom")}
HD2_WINDOW = 2e-6              # the correlation window of half.sp (3 to 5 us)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a print line (name = number) or a meas line (name = number, then at=/from= ... words)
PRINTED = re.compile(rf"^(\w+)\s+=\s+({NUMBER})(?:\s+(?:at|from|to|targ|trig)=.*)?$")


class RunFailed(Exception):
    pass


def prepare(folder, header, netlist):
    """Put the corner's header, the cells and the fixtures beside the decks."""
    os.makedirs(folder, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not os.path.isfile(source):
            raise RunFailed(f"missing {source}")
        if os.path.abspath(source) != os.path.abspath(os.path.join(folder, name)):
            shutil.copyfile(source, os.path.join(folder, name))
    for name in ("half_dc.spice", "half_n_fixture.spice", "half_p_fixture.spice",
                 "drive.spice", "tgc_code.spice", "tgc_codes.spice"):
        shutil.copyfile(os.path.join(ROOT, "benches", name), os.path.join(folder, name))
    shutil.copyfile(os.path.join(ROOT, "ip", "vga_top.spice"), os.path.join(folder, "vga_top.spice"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(startup())


def startup():
    """The start-up lines of each block run. A .spiceinit in the run's folder hides the one
    that signoff's environment points at (SPICE_USERINIT_DIR), which sets the kit's
    behaviour (ngbehavior=hsa: without it the schematic's multi-finger LVT devices fail the
    model check); so its lines are carried over, and one thread is set in any case."""
    lines = []
    where = os.environ.get("SPICE_USERINIT_DIR")
    if where:
        path = os.path.join(where, ".spiceinit")
        if not os.path.isfile(path):
            raise RunFailed(f"SPICE_USERINIT_DIR has no .spiceinit: {path}")
        with open(path) as handle:
            lines = handle.read().splitlines()
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def subfolder(folder, name, files):
    """A run's own folder under folder, with the listed prepared files (and .spiceinit)."""
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    for file in files + [".spiceinit"]:
        shutil.copyfile(os.path.join(folder, file), os.path.join(sub, file))
    return sub


def printed(text):
    """{name: value} of every 'name = number' line that ngspice printed (print or meas)."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(folder, deck, name, needs):
    """Run one deck (text) as NAME.sp in folder; return its printed values, which must hold needs."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RunFailed(f"{name}.sp: ngspice exit {result.returncode} (log {name}.log)")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|error)\b", line) or "no such vector" in line or "simulation(s) aborted" in line:
            raise RunFailed(f"{name}.sp: {line.strip()}")
    values = printed(log)
    missing = [k for k in needs if k not in values]
    if missing:
        raise RunFailed(f"{name}.sp printed no {', '.join(missing)} (log {name}.log)")
    return values


def deck(name, **fill):
    with open(os.path.join(HERE, "decks", name)) as handle:
        text = handle.read()
    for key, value in fill.items():
        text = text.replace("{" + key + "}", value)
    return text


def table(path, columns):
    """Rows of a wrdata file (x, y pairs) as an array of the given column count."""
    if not os.path.isfile(path):
        raise RunFailed(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunFailed(f"{path}: {error}")
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RunFailed(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not finite rows of {columns}")
    return data


def phasor(values, prefix):
    """Complex amplitude [re, im] of a correlation pair (y = Re(Y exp(j w t)))."""
    scale = 2 / HD2_WINDOW
    return [scale * values[prefix + "c"], -scale * values[prefix + "s"]]


def half_run(folder, h):
    fixture, out = HALVES[h]
    sub = subfolder(folder, f"half_{h}", ["header.spice", "cells.spice", "half_dc.spice", fixture])
    keys = [f"{a}_{f}_{c}" for a in ("t0", "y") for f in ("1m", "5m", "10m") for c in ("re", "im")]
    keys += ["t1_1m_re", "t1_1m_im", "t1_5m_re", "t1_5m_im"] + [f"hd_{q}{k}{c}" for q in "opv" for k in "12" for c in "sc" if not (q == "v" and k == "1")]
    v = run(sub, deck("half.sp", fixture=fixture, out=out), "half", keys)
    dc = table(os.path.join(sub, "dc.txt"), 2)
    if len(dc) != 101 or abs(dc[0, 0] - 0.3) > 1e-9 or abs(dc[-1, 0] - 1.3) > 1e-9:
        raise RunFailed(f"half_{h}/dc.txt: not the 101 points from 0.3 to 1.3 V")
    pair = lambda name: [v[name + "_re"], v[name + "_im"]]  # noqa: E731
    return vga.Half(
        t0={f: pair(f"t0_{f}") for f in ("1m", "5m", "10m")},
        t1={f: pair(f"t1_{f}") for f in ("1m", "5m")},
        y={f: pair(f"y_{f}") for f in ("1m", "5m", "10m")},
        vctrl=dc[:, 0].tolist(), i_out=dc[:, 1].tolist(),
        p1=phasor(v, "hd_p1"), p2=phasor(v, "hd_p2"), v2=phasor(v, "hd_v2"),
        o1=phasor(v, "hd_o1"), o2=phasor(v, "hd_o2"))


def steer_run(folder):
    sub = subfolder(folder, "steer", ["header.spice"])
    run(sub, deck("steer.sp"), "steer", [])
    data = table(os.path.join(sub, "gmid.txt"), 4)
    current, gmid = np.abs(data[:, 1]), np.abs(data[:, 3])
    keep = current > 1e-9                       # below 1 nA the derivative is numerical noise
    order = np.argsort(current[keep])
    current, gmid = current[keep][order], gmid[keep][order]
    if current[-1] < 150e-6 or np.any(np.diff(current) <= 0):
        raise RunFailed("steer/gmid.txt: the sweep does not rise to 150 uA")
    return current.tolist(), gmid.tolist()


def block_noise(path):
    """Frequencies and {block: input-referred power density} of one .noise raw file."""
    if not os.path.isfile(path):
        raise RunFailed(f"missing {path}")
    with open(path) as handle:
        head = handle.read(2000)
    if "Plotname: Noise Spectral Density Curves" not in head:
        raise RunFailed(f"{path}: not a noise spectrum plot")
    try:
        vectors = noise_top.read_raw(path)
    except noise_top.Garbled as error:
        raise RunFailed(str(error))
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise RunFailed(f"{path}: no vector {needed}")
    scale = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
    blocks = {}
    for device, values in noise_top.device_totals(vectors).items():
        block = noise_top.block_of(device)
        blocks[block] = blocks.get(block, 0.0) + (values * scale) ** 2
    if not blocks:
        raise RunFailed(f"{path}: no device noise vectors")
    total = sum(blocks.values())
    if np.any(np.abs(np.sqrt(total) / vectors["inoise_spectrum"] - 1) > 0.02):
        raise RunFailed(f"{path}: the devices' noise misses the total by over 2%")
    return vectors["frequency"], blocks


def top_run(folder, supply=None):
    """The whole VGA at the corner's supply (None) or at supply volts: its gains at the five
    control points and, at the corner's supply, its noise by block."""
    name = "top" if supply is None else f"top_{int(round(supply * 1000))}mv"
    sub = subfolder(folder, name, ["header.spice", "cells.spice", "vga_top.spice"])
    keys = [f"top_gain_{k}" for k in range(len(vga.CONTROL_POINTS))]
    fill = "{vdd}" if supply is None else f"{supply:.4f}"
    v = run(sub, deck("top.sp", supply=fill, noise="1" if supply is None else "0"), "top", keys)
    gains = [v[k] for k in keys]
    if supply is not None:
        return gains, None
    noise = {}
    for mv in (300, 800, 1300):
        noise[mv] = block_noise(os.path.join(sub, f"noise_v{mv}.raw"))
    return gains, noise


def tgc_codes():
    """The table's eleven law codes (benches/tgc_codes.spice, generated with the table)."""
    path = os.path.join(ROOT, "benches", "tgc_codes.spice")
    codes = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.param tgc_code_(\d+)db = (\d+)$", line.strip())
            if match:
                codes[int(match.group(1))] = int(match.group(2))
    if sorted(codes) != list(range(0, 21, 2)):
        raise RunFailed(f"{path}: not the eleven law codes (0, 2, ..., 20 dB)")
    return [codes[g] for g in range(0, 21, 2)]


def tgc_run(folder):
    """The whole VGA in TGC mode: (codes, gains) at the table's eleven law codes."""
    sub = subfolder(folder, "top_tgc", ["header.spice", "cells.spice", "vga_top.spice",
                                        "drive.spice", "tgc_code.spice", "tgc_codes.spice"])
    keys = [f"tgc_gain_{k}" for k in range(11)]
    v = run(sub, deck("top_tgc.sp"), "top_tgc", keys)
    return tgc_codes(), [v[k] for k in keys]


def characterise(folder, header, netlist, corner, vdd):
    """Every block run at this corner (supply vdd, V) -> (model parameters, the VGA's gains,
    its noise by block)."""
    prepare(folder, header, netlist)
    n, p = half_run(folder, "n"), half_run(folder, "p")
    steer_id, steer_gmid = steer_run(folder)
    params = vga.Params(corner=corner, n=n, p=p, steer_id=steer_id, steer_gmid=steer_gmid, vdd=vdd)
    gains, noise = top_run(folder)
    f_low, low = noise[300]
    f_high, high = noise[1300]
    if len(f_low) != len(f_high) or np.any(f_low != f_high) or set(low) != set(high):
        raise RunFailed("the two ends' .noise runs differ in frequencies or blocks")
    g_low, g_high = vga.gain(params, 0.3), vga.gain(params, 1.3)
    params.noise_f = f_low.tolist()
    for block in sorted(low):
        front, out = vga.noise_split(low[block], high[block], g_low, g_high)
        params.noise_front[block] = front.tolist()
        params.noise_out[block] = out.tolist()
    return params, gains, noise
