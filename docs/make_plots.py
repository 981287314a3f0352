#!/usr/bin/env python3
"""Datasheet plots of babyscan_tgc_vga from the benches' tt runs.

Reads the files that the benches write in their run folders (signoff sim ...
--corner tt leaves them in build/signoff/vga.sim.BENCH/spec/BENCH/tt/) and draws:

    docs/gain_vs_vctrl.png   gain against VCTRL, 0.3 to 1.3 V      (bench sweep)
    docs/magnitude.png       |gain| against frequency, 3 settings  (bench ac)
    docs/hd2_spectrum.png    output spectrum at 0 dB, 5 MHz        (bench hd2)

Each plot's title says which netlist it came from, read from the run's own
cells.spice (the cells signoff gave the deck): "halves extracted" when both
drawn halves came from their layouts, "schematic" when neither did.

Usage: make_plots.py [BUILD_DIR]   (default build/signoff). Exits 1 when a file
is missing or garbled; nothing is drawn from a partial set.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


class Garbled(Exception):
    pass


def load(path, columns):
    """The first `columns` columns of a wrdata file, as floats."""
    if not os.path.exists(path):
        raise Garbled(f"{path} is missing: run the bench at tt first (make tt)")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Garbled(f"{path}: {error}")
    if data.shape[0] < 4 or data.shape[1] < columns:
        raise Garbled(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(data[:, :columns])):
        raise Garbled(f"{path}: a value is not finite")
    return data[:, :columns]


def spectrum(t, y, f0, t0, t1):
    """(frequencies, amplitudes) of y over [t0, t1), a whole number of periods of
    f0, resampled on a uniform grid of 64 points a period (coherent: no window)."""
    periods = (t1 - t0) * f0
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise Garbled(f"window {t0}..{t1} is not a whole number of periods of {f0} Hz")
    if t[0] > t0 or t[-1] < t1 or np.any(np.diff(t) <= 0):
        raise Garbled("the waveform does not cover the window on a rising time scale")
    n = int(round(periods)) * 64
    grid = t0 + np.arange(n) * (t1 - t0) / n
    values = np.interp(grid, t, y)
    amps = np.abs(np.fft.rfft(values)) * 2 / n
    amps[0] /= 2
    freqs = np.arange(len(amps)) / (t1 - t0)
    return freqs, amps


def harmonic_dbc(freqs, amps, f0, k):
    """Level of the k-th harmonic against the fundamental, in dBc."""
    bin1 = int(round(f0 / freqs[1]))
    return 20 * np.log10(amps[k * bin1] / amps[bin1])


def netlist_note(run_dir):
    """Which netlist a run simulated, from the cells file signoff wrote beside it."""
    path = os.path.join(run_dir, "cells.spice")
    if not os.path.exists(path):
        raise Garbled(f"{path} is missing: cannot tell which netlist the run used")
    text = open(path).read()
    drawn = [h for h in ("vga_half_n", "vga_half_p") if f"* {h}, extracted by Magic" in text]
    if len(drawn) == 2:
        return "halves extracted"
    if not drawn:
        return "schematic"
    return f"{drawn[0]} extracted"


def main(argv):
    build = argv[1] if len(argv) > 1 else "build/signoff"
    run = lambda bench: os.path.join(build, f"vga.sim.{bench}", "spec", bench, "tt")
    try:
        sweep = load(os.path.join(run("sweep"), "gain_vs_vctrl.txt"), 2)
        curves = {label: load(os.path.join(run("ac"), f"ac_v{mv}.txt"), 2)
                  for label, mv in (("VCTRL 0.3 V", 300), ("VCTRL 0.8 V", 800), ("VCTRL 1.3 V", 1300))}
        wave = load(os.path.join(run("hd2"), "hd2_out.txt"), 2)
        freqs, amps = spectrum(wave[:, 0], wave[:, 1], 5e6, 3e-6, 5e-6)
        notes = {netlist_note(run(b)) for b in ("sweep", "ac", "hd2")}
        if len(notes) != 1:
            raise Garbled(f"the three runs used different netlists: {sorted(notes)}")
    except Garbled as error:
        print(f"make_plots.py: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    note = f"{notes.pop()}, tt (27 C, 1.8 V)"
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    ax.plot(sweep[:, 0], sweep[:, 1], "o-", ms=3)
    ax.set(xlabel="VCTRL (V)", ylabel="gain (dB)", title=f"Gain against control voltage\n(bench sweep, {note})")
    ax.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "gain_vs_vctrl.png"))

    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for label, data in curves.items():
        ax.semilogx(data[:, 0], data[:, 1], label=label)
    ax.set(xlabel="frequency (Hz)", ylabel="|I(OUTP) - I(OUTN)| / I(IN) (dB)", xlim=(1e4, 3e8), ylim=(-20, 25),
           title=f"Magnitude response\n(bench ac, {note})")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "magnitude.png"))

    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    keep = (freqs > 0) & (freqs <= 50e6)
    level = 20 * np.log10(np.maximum(amps[keep], 1e-30) / amps[int(round(5e6 / freqs[1]))])
    ax.stem(freqs[keep] / 1e6, level, bottom=-140, basefmt=" ")
    ax.set(xlabel="frequency (MHz)", ylabel="dBc", ylim=(-140, 5),
           title=f"Output at 0 dB, 1 uA peak, 5 MHz: HD2 {harmonic_dbc(freqs, amps, 5e6, 2):.1f} dBc\n(bench hd2, {note})")
    ax.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "hd2_spectrum.png"))
    print("wrote docs/gain_vs_vctrl.png docs/magnitude.png docs/hd2_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
