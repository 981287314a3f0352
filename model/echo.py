#!/usr/bin/env python3
"""make echo: an echo train that fades 20 dB, through the model under a gain ramp.

    python3 model/echo.py RUNS COMMIT OUT.md OUT.png

RUNS holds one folder a corner with the model bench's model_params.json (signoff sim
signoff/vga.toml model --out X leaves them in X/spec/model/CORNER/). Eleven 5 MHz
echoes (three-cycle Hann bursts) arrive every 10 us from 10 to 110 us (about 0.8 to
8.5 cm of tissue at 1540 m/s), their peak input current falling from 1 uA to 0.1 uA,
linear in dB. Over the same time the control ramps two ways:
  linear    VCTRL from 0.3 V to 1.3 V, straight (as the tgc bench's ramp);
  dB-linear VCTRL shaped so that the typical corner's model gain rises 0 to 20 dB
            linear in dB: a VCTRL ramp designed at tt, applied at every corner;
  TGC       TGC mode: the gain index (1/16 dB) rises 0 to 20 dB linear in time, its code
            from the pre-distortion table (rtl/vga_tgc_table.hex, made at tt), through
            the model's TGC law at each corner (the ramp generator's analog half).
Each echo passes the model's gain at 5 MHz sample by sample (the ramp moves during a
burst); its output amplitude is the correlation with the carrier over the burst. For
each echo the records are its output level against the first echo's (the spread; a
miss where it leaves +-1.5 dB, the error the specification's main-function row
allows), and its SNR at the input: the burst's power over the model's input-referred
noise at that gain, integrated over 2.5 to 7.5 MHz (the burst's band).
Writes the table (OUT.md, generated: do not edit) and the curves (OUT.png); prints the
misses. Exits 1 when a corner's parameters are missing or unreadable.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vga  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
ECHO_TIMES = np.arange(10e-6, 110.1e-6, 10e-6)       # s
FADE_DB = 20.0
FIRST_PEAK = 1e-6                                     # A
CYCLES = 3
BAND = (2.5e6, 7.5e6)                                 # Hz
LIMIT_DB = 1.5
SOUND = 1540.0                                        # m/s, soft tissue
TABLE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "vga_tgc_table.hex")


def peaks():
    return FIRST_PEAK * 10 ** (-FADE_DB / 20 * np.arange(len(ECHO_TIMES)) / (len(ECHO_TIMES) - 1))


def wanted_db(t):
    """The gain ramp: 0 dB at the first echo to 20 dB at the last, linear in dB."""
    span = ECHO_TIMES[-1] - ECHO_TIMES[0]
    return FADE_DB * np.clip((t - ECHO_TIMES[0]) / span, 0, 1)


def linear_ramp(t):
    span = ECHO_TIMES[-1] - ECHO_TIMES[0]
    return 0.3 + 1.0 * np.clip((t - ECHO_TIMES[0]) / span, 0, 1)


def db_linear_ramp(typical):
    """VCTRL(t) that gives the typical corner's model a dB-linear gain (inverse of its law)."""
    grid = np.linspace(0.3, 1.3, 2001)
    law = vga.gain_db(typical, grid, "5m")
    law = np.maximum.accumulate(law)                  # the law is monotonic (row gain_monotonic)
    law_rel = law - law[0]
    def ramp(t):
        target = np.clip(wanted_db(t), 0, law_rel[-1])
        return np.interp(target, law_rel, grid)
    return ramp


class VctrlRamp:
    """A control voltage against time: the gain is the model's VCTRL law."""

    def __init__(self, vctrl_of_t):
        self.vctrl = vctrl_of_t

    def gain(self, params, t, key="5m"):
        return vga.gain(params, self.vctrl(t), key)


class TgcRamp:
    """TGC mode: the wanted gain (dB) against time, rounded to the pre-distortion table's
    index (1/16 dB, as the sequencer steps it), its code, and the model's TGC law."""

    def __init__(self, table):
        self.table = np.asarray(table)

    def code(self, t):
        index = np.clip(np.round(wanted_db(t) * vga.TABLE_STEPS_PER_DB), 0, len(self.table) - 1)
        return self.table[index.astype(int)]

    def gain(self, params, t, key="5m"):
        return vga.gain_tgc(params, self.code(t), key)


def echo_levels(params, ramp):
    """Output amplitude of each echo (A), through the model's gain under the ramp."""
    w = 2 * np.pi * vga.F0
    length = CYCLES / vga.F0
    out = []
    for t_k, a_k in zip(ECHO_TIMES, peaks()):
        t = np.linspace(t_k - length / 2, t_k + length / 2, 601)
        envelope = np.sin(np.pi * (t - t[0]) / length) ** 2
        burst = a_k * envelope * np.cos(w * t)
        y = ramp.gain(params, t, "5m") * burst
        carrier = envelope * np.exp(-1j * w * t)
        out.append(a_k * abs(np.trapezoid(y * carrier, t)) / abs(np.trapezoid(burst * carrier, t)))
    return np.array(out)


def snr_db(params, ramp):
    """SNR of each echo at the input: burst power over the in-band input noise at its gain."""
    f = np.linspace(BAND[0], BAND[1], 51)
    result = []
    for t_k, a_k in zip(ECHO_TIMES, peaks()):
        g = float(ramp.gain(params, np.array([t_k]), "1m")[0])
        density = np.array([float(vga.noise_at_gain(params, g, fk)) for fk in f])
        noise_power = np.trapezoid(density ** 2, f)
        result.append(10 * np.log10((a_k ** 2 / 2) / noise_power))
    return np.array(result)


def load(runs):
    params = {}
    for corner in CORNERS:
        path = os.path.join(runs, corner, "model_params.json")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no model parameters for {corner}: {path}")
        params[corner] = vga.Params.load(path)
    return params


def main(argv):
    if len(argv) != 5:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 1
    runs, commit, out_md, out_png = argv[1:]
    try:
        params = load(runs)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"echo.py: {error}", file=sys.stderr)
        return 1
    try:
        table = vga.read_table(TABLE)
    except (OSError, ValueError) as error:
        print(f"echo.py: {error}", file=sys.stderr)
        return 1
    ramps = {"linear": VctrlRamp(linear_ramp), "dB-linear": VctrlRamp(db_linear_ramp(params["tt"])),
             "TGC": TgcRamp(table)}
    depth_cm = 100 * SOUND * ECHO_TIMES / 2
    rows, misses, curves = [], [], {}
    for name, ramp in ramps.items():
        for corner in CORNERS:
            levels = 20 * np.log10(echo_levels(params[corner], ramp) / FIRST_PEAK)
            off = levels - levels[0]
            snr = snr_db(params[corner], ramp)
            curves[(name, corner)] = (off, snr)
            worst = int(np.argmax(np.abs(off)))
            rows.append(f"| {name} | {corner} | {off.max() - off.min():.2f} | {off[worst]:+.2f} at {depth_cm[worst]:.1f} cm "
                        f"| {snr[0]:.1f} | {snr[-1]:.1f} | {snr.min():.1f} |")
            if abs(off[worst]) > LIMIT_DB:
                misses.append(f"{name} ramp at {corner}: echo at {depth_cm[worst]:.1f} cm is {off[worst]:+.2f} dB "
                              f"off the first (spread {off.max() - off.min():.2f} dB)")
    lines = [
        "# Echo train through the model",
        "",
        f"Generated by model/echo.py (`make echo` or `make datasheet`) from the model bench's parameters in",
        f"{os.path.relpath(runs)} at commit {commit}, five corners, drawn halves extracted; do not edit by hand.",
        "Model figures.",
        "",
        f"Eleven 5 MHz echoes (three-cycle Hann bursts) from {1e6 * ECHO_TIMES[0]:.0f} to {1e6 * ECHO_TIMES[-1]:.0f} us "
        f"({depth_cm[0]:.1f} to {depth_cm[-1]:.1f} cm at {SOUND:.0f} m/s), 1 uA peak falling {FADE_DB:.0f} dB linear in dB.",
        "Ramps: *linear*, VCTRL 0.3 to 1.3 V straight; *dB-linear*, VCTRL shaped on the typical corner's model",
        "law for a gain that rises 0 to 20 dB linear in dB, applied unchanged at every corner (VCTRL mode);",
        "*TGC*, TGC mode: the gain index rises 0 to 20 dB linear in time in 1/16 dB steps, each index's code from",
        "the pre-distortion table (rtl/vga_tgc_table.hex, made at tt), through the model's TGC law at each corner.",
        "Spread: largest minus smallest output level; worst: the echo furthest",
        f"from the first echo's level (a miss beyond +-{LIMIT_DB} dB, the main-function row's error). SNR at the input,",
        f"burst power over the model's input-referred noise at that gain, {BAND[0] / 1e6:.1f} to {BAND[1] / 1e6:.1f} MHz.",
        "",
        "| ramp | corner | spread (dB) | worst vs first echo (dB) | SNR first echo (dB) | SNR last echo (dB) | SNR least (dB) |",
        "|---|---|---|---|---|---|---|",
    ] + rows + ["", "Misses:" if misses else "Misses: none."] + [f"- {m}" for m in misses] + [""]
    with open(out_md, "w") as handle:
        handle.write("\n".join(lines))
    plot(curves, depth_cm, out_png, commit)
    for m in misses:
        print(f"echo miss: {m}")
    return 0


def plot(curves, depth_cm, path, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for (name, corner), (off, snr) in curves.items():
        style = {"dB-linear": "--", "TGC": "-"}.get(name, ":")
        top.plot(depth_cm, off, style, marker="o", markersize=3, label=f"{name}, {corner}")
        if name == "TGC":
            bottom.plot(depth_cm, snr, style, marker="o", markersize=3, label=corner)
    top.axhspan(-LIMIT_DB, LIMIT_DB, color="0.9")
    top.set_ylabel("output level vs first echo (dB)")
    top.legend(fontsize=6, ncol=2)
    top.set_title(f"Echo train through the model (model/echo.py, {commit})", fontsize=9)
    bottom.set_ylabel("SNR at input, 2.5-7.5 MHz (dB)")
    bottom.set_xlabel("depth (cm)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
