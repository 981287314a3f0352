#!/usr/bin/env python3
"""The model bench of babyscan_tgc_vga (signoff command bench `model`), one corner a run.

Runs the block runs of model/blocks.py with the corner's $SIGNOFF_HEADER and the cells'
$SIGNOFF_NETLIST (the drawn halves extracted) in $SIGNOFF_DIR, fits the model
(model/vga.py), and holds it against the whole VGA run at the same corner. Prints:
    gain_err_db         largest |model - VGA| gain difference over the five control points
    gain_<mV>_db        the model's gain at each point; vga_gain_<mV>_db the VGA's
    a1_db, a9_db        |A1| and |A9_N + A9_P| of the gain law at 1 MHz
    x_<mV>              the model's small-signal steered fraction at the middle points
    hd2_dbc             the model's HD2 at 5 MHz, 1 uA peak, 0 dB gain
    hd2_half_n_dbc, hd2_half_p_dbc   each half's own HD2 in its block run (0.5 uA peak)
    noise_in_5m_pa      the model's input-referred noise at 5 MHz, 20 dB
    noise_mid_err_pct   the model's noise at 0.8 V against the VGA's .noise there
    gain_vdd_err_db     largest |model - VGA| over the five control points at each of the
                        specification's supply ends (1.71 and 1.89 V), the model fitted at
                        the corner's own supply (design review R28: points outside the fit)
    vga_gain_<mV>_db_<V>mv   the VGA's gain at those points and supplies
and writes model_params.json (all parameters) for make echo and the datasheet.
Exits 1 when a run fails or prints less than it must.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import vga  # noqa: E402

SUPPLY_ENDS = (1.71, 1.89)         # the specification's supply range, V


def gain_errors(params, vga_gains, vdd=None):
    """|model - VGA| in dB at each control point (the VGA's gains as magnitudes), at the
    supply vdd (None: the block runs' own)."""
    if len(vga_gains) != len(vga.CONTROL_POINTS):
        raise ValueError(f"{len(vga_gains)} VGA gains for {len(vga.CONTROL_POINTS)} control points")
    return [abs(float(vga.gain_db(params, v, vdd=vdd)) - 20 * np.log10(g))
            for v, g in zip(vga.CONTROL_POINTS, vga_gains)]


def supply_lines(params, gains_at):
    """The lines of the supply check: {vdd: VGA gains} -> the VGA's gains and the largest
    |model - VGA| over every point at every supply."""
    if not gains_at:
        raise ValueError("no runs at the supply ends")
    lines, worst = [], 0.0
    for vdd in sorted(gains_at):
        for vctrl, measured in zip(vga.CONTROL_POINTS, gains_at[vdd]):
            lines.append(f"vga_gain_{int(round(vctrl * 1000))}_db_{int(round(vdd * 1000))}mv = "
                         f"{20 * np.log10(measured):.4f}")
        worst = max([worst] + gain_errors(params, gains_at[vdd], vdd))
    lines.append(f"gain_vdd_err_db = {worst:.4f}")
    return lines


def tgc_lines(params, codes, tgc_gains):
    """The TGC check: the model's and the VGA's gain at each law code, and the worst."""
    lines, worst = [], 0.0
    for g, code, measured in zip(range(0, 21, 2), codes, tgc_gains):
        model = float(vga.gain_tgc_db(params, code))
        lines.append(f"tgc_{g}db_db = {model:.4f}")
        lines.append(f"vga_tgc_{g}db_db = {20 * np.log10(measured):.4f}")
        worst = max(worst, abs(model - 20 * np.log10(measured)))
    lines.append(f"tgc_err_db = {worst:.4f}")
    return lines


def report(params, vga_gains, noise, gains_at, tgc=None):
    """The bench's printed lines ('name = number'), gain_err_db last."""
    lines = []
    for vctrl, measured in zip(vga.CONTROL_POINTS, vga_gains):
        mv = int(round(vctrl * 1000))
        lines.append(f"gain_{mv}_db = {float(vga.gain_db(params, vctrl)):.4f}")
        lines.append(f"vga_gain_{mv}_db = {20 * np.log10(measured):.4f}")
    for vctrl in vga.CONTROL_POINTS[1:-1]:
        lines.append(f"x_{int(round(vctrl * 1000))} = {float(vga.x_small_signal(params, params.n, vctrl)):.4f}")
    a1, a9n, a9p = vga.a1_a9(params)
    lines.append(f"a1_db = {20 * np.log10(abs(a1)):.4f}")
    lines.append(f"a9_db = {20 * np.log10(abs(a9n + a9p)):.4f}")
    lines.append(f"hd2_dbc = {vga.hd2_dbc(params):.2f}")
    lines.append(f"hd2_half_n_dbc = {vga.hd2_half_dbc(params.n):.2f}")
    lines.append(f"hd2_half_p_dbc = {vga.hd2_half_dbc(params.p):.2f}")
    lines.append(f"noise_in_5m_pa = {1e12 * float(vga.noise_in(params, 1.3)):.4f}")
    f_mid, mid = noise[800]
    k = int(np.argmin(np.abs(np.asarray(f_mid) - vga.F0)))
    vga_mid = float(np.sqrt(sum(values[k] for values in mid.values())))
    model_mid = float(vga.noise_in(params, 0.8, f_mid[k]))
    lines.append(f"noise_mid_err_pct = {100 * (model_mid / vga_mid - 1):.2f}")
    lines += supply_lines(params, gains_at)
    if tgc is not None:
        lines += tgc_lines(params, *tgc)
    lines.append(f"gain_err_db = {max(gain_errors(params, vga_gains)):.4f}")
    return lines


def main():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"model bench: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = os.environ["SIGNOFF_DIR"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"model bench: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 1
    try:
        params, vga_gains, noise = blocks.characterise(
            folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd)
        gains_at = {end: blocks.top_run(folder, end)[0] for end in SUPPLY_ENDS}
        tgc = blocks.tgc_run(folder)
    except blocks.RunFailed as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    lines = report(params, vga_gains, noise, gains_at, tgc)
    params.save(os.path.join(folder, "model_params.json"))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
