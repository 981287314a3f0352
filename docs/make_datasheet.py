#!/usr/bin/env python3
"""The datasheet of babyscan_tgc_vga (docs/datasheet.md), written from the sign-off run.

    make_datasheet.py SIGNOFF_RUN PSRR_RUN COMMIT > docs/datasheet.md

SIGNOFF_RUN is the folder that `signoff run signoff/vga.toml` leaves (build/signoff/vga):
report.json (its verdict), spec/values.csv (every row's value at each of its corners and
samples), spec/table.md (signoff's judgement of each row) and spec/BENCH/CORNER/run.log
and post.log (command.log for the command bench `model`), all that each bench printed. The psrr bench
has no row, so signoff run leaves it out: PSRR_RUN is the folder of `signoff sim
signoff/vga.toml psrr --samples 0` over the five corners (make datasheet runs both).
The limits are read from signoff/vga.limits.toml and the project rows of
signoff/vga.toml; each row's status is quoted from signoff's table, never judged here.
Every figure is marked by its source:
    E   extraction: both drawn halves from their layouts (capacitance only) inside
        vga_top; vga_bias, the two servos and vga_gainctl are schematic (not drawn)
    M   model: model/vga.py, its parameters from block runs at the same corner (the
        halves extracted in those too)
Exits 1 when a file is missing, a line is garbled, or a row has no value.
"""
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402  (reads the 'name = number' lines that ngspice prints)
import crossings_table  # noqa: E402  (reads signoff's spec/table.md)
LIMITS = "signoff/vga.limits.toml"
BENCHES = ["ac", "noise", "hd2", "loops", "step", "startup", "supply", "tgc", "sweep", "model"]
MODEL_ROWS = {"model_gain"}


class Garbled(Exception):
    pass


def load_corners():
    """The locked corners, in file order: [(name, words)]."""
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise Garbled(f"{LIMITS} has no corner")
    out = []
    for c in entries:
        words = f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
        if "res" in c:
            words += f", resistors {c['res']}, capacitors {c['cap']}"
        out.append((c["name"], words))
    return out


CORNERS = [name for name, _ in load_corners()]


def limits():
    """[(row, spec entry)] of the locked rows, then the project's, in file order."""
    rows = []
    for name in (LIMITS, "signoff/vga.toml"):
        with open(os.path.join(ROOT, name), "rb") as handle:
            rows += [(s["name"], s) for s in tomllib.load(handle).get("spec", [])]
    return rows


def values(run):
    """{row: {where: value}} from the run's values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise Garbled(f"missing {path}")
    table = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                table.setdefault(line["row"], {})[line["where"]] = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise Garbled(f"{path}: garbled line {line}")
    return table


def printed(run, bench, corner):
    """{name: value} that a bench printed at a corner: its deck's run.log and its post
    script's post.log (command.log for the command bench)."""
    folder = os.path.join(run, "spec", bench, corner)
    logs = ["command.log"] if bench == "model" else ["run.log", "post.log"]
    if not os.path.isfile(os.path.join(folder, logs[0])):
        raise Garbled(f"missing {os.path.join(folder, logs[0])}")
    found = {}
    for name in logs:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                found.update(blocks.printed(handle.read()))
    if not found:
        raise Garbled(f"{folder}: no figures in {', '.join(logs)}")
    return found


def fmt(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}"


def conditions(spec):
    words = []
    if "samples" in spec:
        words.append(f"{spec['samples']} fixed-seed mismatch samples at tt" + (f", {spec['statistic']}" if "statistic" in spec else ", worst"))
    elif "corners" in spec:
        words.append(", ".join(spec["corners"]))
    else:
        words.append("five corners")
    if "at" in spec:
        words.append(", ".join(f"{k} = {v}" for k, v in spec["at"].items()))
    if spec.get("stretch"):
        words.append("stretch")
    return "; ".join(words)


def row_line(name, spec, judged, seen):
    """One line of the electrical characteristics: signoff's own cells for the row
    (limit, worst, where, least, greatest, status), its tt value from values.csv."""
    about = spec.get("about", "")
    if about not in judged:
        raise Garbled(f"row {name}: not in signoff's table of the run")
    _, limit, worst, unit, where, least, greatest, status = judged[about]
    at = "".join(f" {k}={v:g}" for k, v in spec.get("at", {}).items())
    typ = "" if "samples" in spec else fmt(seen.get("tt" + at))
    source = "M" if name in MODEL_ROWS else "E"
    bench = spec["figure"].split(".")[0]
    return (f"| {name} | {conditions(spec)} | {least} | {typ} | {greatest} | {worst} ({where}) | {unit} "
            f"| {limit} | {status} | {source} | {bench} |")


def verdict(run):
    """signoff's last word on the run, from its report.json."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            return json.load(handle)["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise Garbled(f"{path}: no verdict ({error})")


def main(argv):
    if len(argv) != 4:
        print("usage: make_datasheet.py SIGNOFF_RUN PSRR_RUN COMMIT", file=sys.stderr)
        return 1
    run, psrr, commit = argv[1:]
    try:
        table = values(run)
        cells = crossings_table.read_table_cells(os.path.join(run, "spec", "table.md"))
        judged = {row.replace("\\|", "|"): c for row, c in cells.items()}   # the table escapes | in a row's words
        figures = {b: {c: printed(run, b, c) for c in CORNERS} for b in BENCHES}
        figures["psrr"] = {c: printed(psrr, "psrr", c) for c in CORNERS}
        lines = datasheet(run, psrr, commit, verdict(run), table, judged, figures)
    except (Garbled, crossings_table.Garbled, OSError, tomllib.TOMLDecodeError) as error:
        print(f"make_datasheet.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def corner_table(figures, bench, names, labels):
    out = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label in zip(names, labels):
        cells = []
        for corner in CORNERS:
            if name not in figures[bench][corner]:
                raise Garbled(f"bench {bench} printed no {name} at {corner}")
            cells.append(fmt(figures[bench][corner][name]))
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out


def datasheet(run, psrr, commit, word, table, judged, figures):
    out = [
        "# babyscan_tgc_vga datasheet",
        "",
        f"Generated by `make datasheet` (docs/make_datasheet.py) at commit {commit} from the sign-off run",
        f"`signoff run signoff/vga.toml` ({os.path.relpath(run, ROOT)}; every row at its own corners, the mismatch",
        f"rows with 20 fixed-seed samples at tt, the planted faults), whose verdict was **{word}**, and,",
        f"for the psrr bench (no row), `signoff sim signoff/vga.toml psrr --samples 0` at the five corners",
        f"({os.path.relpath(psrr, ROOT)}). Do not edit by hand. Only a sign-off run whose last line is SIGNOFF PASS",
        "signs off; OPEN means that everything that failed stands in signoff/pending.",
        "",
        "Source of each figure: **E** extraction (both drawn halves from their layouts, capacitance only,",
        "inside vga_top; vga_bias, vga_biasamp_n, vga_biasamp_p and vga_gainctl are schematic, not drawn);",
        "**M** model (model/vga.py, its parameters from block runs at the same corner, halves extracted).",
        "The schematic figures of the same circuit are in the README's results table.",
        "",
        "## What it is",
        "",
        "A low-noise, current-mode time-gain-compensation VGA for one CMUT element of a handheld",
        "ultrasound probe, in SKY130 1.8 V devices: 0 to 20 dB of continuous, voltage-controlled current",
        "gain from the element's current into a pseudo-differential ADC driver. Complementary NMOS and",
        "PMOS flipped-voltage-follower current sensors share the input current and feed opposite output",
        "sides, so their second-order terms cancel in the differential output. Gain is the ratio of",
        "output to reference devices (1 fixed + 9 steered units per side), untrimmed.",
        "",
        "## Pins",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
        "| VDD, VSS | supply | 1.71 to 1.89 V |",
        "| IREF | input | reference current, 10 uA into the pin |",
        "| VCTRL | input | gain control: 0 dB at 0.3 V and 20 dB at 1.3 V at every supply (ends clamped below 8/36 and above 23/36 of VDD); in between ratiometric, a function of VCTRL - VDD/2 |",
        "| IN | input | CMUT element current (entering IN); held near VDD/2 |",
        "| OUTP, OUTN | output | currents sourced into the driver's virtual grounds (near 0.9 V) |",
        "",
        "Gain = (I(OUTP) - I(OUTN)) / I(IN). Every bench: CMUT = current source with 5 pF in shunt,",
        "VCTRL through 1 kOhm with 1 ns edges, each output into 1 kOhm to 0.9 V with 1 pF.",
        "",
        "The gain law is ratiometric to VDD, not absolute (design review R21, R27): the converter",
        "compares VCTRL with VREF = VDD/2 and clamps the ends at taps of VDD (8/36 and 23/36), so the two",
        "ends hold at 0.3 and 1.3 V over 1.71 to 1.89 V while the middle moves with VCTRL - VDD/2: a",
        "supply 90 mV lower sets the law 45 mV earlier. With VCTRL a fixed fraction of VDD, process and",
        "temperature alone still move the middle, less (section \"Gain law and the supply\" below).",
        "",
        "## Corners",
        "",
    ]
    out += [f"- {name}: {words}" for name, words in load_corners()]
    out += [
        "",
        "## Electrical characteristics",
        "",
        "Each row's limit, least, greatest, worst and status are quoted from signoff's own table of the",
        "run (spec/table.md), over the row's own corners or samples; the tt value is the row's value at",
        "tt in the run's values.csv. Limits are the specification's (locked) and the project's own rows. signoff's status words say \"on the",
        "schematic\" for every run of a configuration of kind models; in this run the halves were",
        "simulated from their layouts (source E).",
        "",
        "| row | conditions | least | tt | greatest | worst (where) | unit | limit | status | source | bench |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, spec in limits():
        if name not in table:
            raise Garbled(f"row {name} has no value in the run")
        out.append(row_line(name, spec, judged, table[name]))
    out += ["", "## Other figures (no row)", ""]
    out += corner_table(figures, "ac", ["peaking_hi_db", "gain_mid_db"],
                        ["peaking at 20 dB, dB (E, ac)", "gain at VCTRL = 0.8 V, 1 MHz, dB (E, ac)"])
    out += corner_table(figures, "supply", ["idd_ua", "vin_off_mv", "out_cm_ua", "sat_margin_min_mv"],
                        ["supply current at 20 dB, uA (E, supply)", "V(IN) - VDD/2, mV (E, supply)",
                         "output common-mode current, uA (E, supply)", "smallest VDS - VDSAT, every device, three gains, mV (E, supply)"])[2:]
    out += corner_table(figures, "startup", ["iq_ua", "iqn_ua", "iqp_ua"],
                        ["IQ, uA (E, startup)", "IQ_N, uA (E, startup)", "IQ_P, uA (E, startup)"])[2:]
    out += corner_table(figures, "psrr", ["psrr_in_diff_ua_per_v", "psrr_out_diff_ua_per_v", "psrr_out_cm_ua_per_v"],
                        ["supply ripple 1 MHz, input-referred differential, uA/V (E, psrr)",
                         "supply ripple 1 MHz, output differential, uA/V (E, psrr)",
                         "supply ripple 1 MHz, output common mode, uA/V (E, psrr)"])[2:]
    out += [
        "",
        "## Model against the transistors",
        "",
        "The model (model/vga.py) composes the gain law G = A1 + A9 x(VCTRL) from each half's two-port",
        "measured alone, the shares of the input current set by the halves' pin admittances and the",
        "5 pF, the DC steered fraction of the nine units and the steering devices' gm/ID; HD2 from each",
        "half's second-order terms and the N/P gain and phase mismatch; noise density from the VGA's",
        ".noise split by block at the two control ends. Gain at 1 MHz (dB), model (M) and whole VGA (E):",
        "",
    ]
    names, labels = [], []
    for mv in (300, 550, 800, 1050, 1300):
        names += [f"gain_{mv}_db", f"vga_gain_{mv}_db"]
        labels += [f"VCTRL {mv / 1000:g} V, model (M)", f"VCTRL {mv / 1000:g} V, VGA (E)"]
    out += corner_table(figures, "model", names + ["gain_err_db"], labels + ["largest difference, dB (row model_gain)"])
    out += [""]
    out += corner_table(figures, "model", ["a1_db", "a9_db", "x_800", "hd2_dbc", "hd2_half_n_dbc", "hd2_half_p_dbc",
                                            "noise_in_5m_pa", "noise_mid_err_pct"],
                        ["\\|A1\\|, dB (M)", "\\|A9\\|, dB (M)", "small-signal steered fraction x at 0.8 V (M)",
                         "HD2 at 5 MHz, 1 uA, 0 dB, dBc (M)", "HD2 of the N half alone, 0.5 uA, dBc (M block run)",
                         "HD2 of the P half alone, 0.5 uA, dBc (M block run)", "input noise at 5 MHz, 20 dB, pA/rtHz (M)",
                         "model noise at 0.8 V against the VGA's .noise, % (M)"])
    out += corner_table(figures, "hd2", ["hd2_dbc"], ["HD2 at 5 MHz, 1 uA, 0 dB, dBc (E, hd2)"])[2:]
    out += [
        "",
        "## Gain law and the supply",
        "",
        "The model bench also runs the whole VGA at the specification's supply ends, 1.71 and 1.89 V,",
        "with the model fitted at the corner's own supply; the model moves its law by half the supply",
        "step (model/vga.py). At tt both supplies lie outside the fit (row model_gain_vdd); at a",
        "corner whose own supply is one of the ends, that end is the fit itself. Gain at 1 MHz (dB):",
        "",
    ]
    names, labels = [], []
    for mv in (550, 800, 1050):
        for vdd in (1710, 1890):
            names.append(f"vga_gain_{mv}_db_{vdd}mv")
            labels.append(f"VCTRL {mv / 1000:g} V at {vdd / 1000:g} V, VGA (E)")
    out += corner_table(figures, "model", names + ["gain_vdd_err_db"],
                        labels + ["largest model - VGA difference at both supplies, dB (M; row model_gain_vdd at tt)"])
    out += corner_table(figures, "noise", ["in_5m_pa"], ["input noise at 5 MHz, 20 dB, pA/rtHz (E, noise)"])[2:]
    out += [
        "",
        "## Echo train (model)",
        "",
        "An echo train that fades 20 dB passes through the model under a gain ramp (model/echo.py, run",
        "by `make datasheet` on this run's model parameters, so from the same block runs): the record,",
        "with its misses, is docs/echo.md. A straight VCTRL ramp cannot hold the echoes level: the gain",
        "law is linear in magnitude (1 + 9x), not in dB, and the dB-linear ramp generator is the",
        "specification's later work. The misses stand in signoff/pending (below).",
        "",
        "## Curves",
        "",
        "![gain against VCTRL](gain_vs_vctrl.png)",
        "![magnitude response](magnitude.png)",
        "![HD2 spectrum at 0 dB](hd2_spectrum.png)",
        "![echo train through the model](echo.png)",
        "",
        "The first three are made by `make plots` from the tt runs of `make tt` (extraction); the echo",
        "plot by `make echo` (model). Layout of the drawn halves:",
        "",
        "![vga_half_n](layout_vga_half_n.png)",
        "![vga_half_p](layout_vga_half_p.png)",
        "",
        "## Open items",
        "",
        "What is not met or not built stands in signoff/pending, printed by CI; at this run:",
        "",
    ]
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition("  ")
                out.append(f"- `{key}`: {reason.strip()}")
    out.append("")
    return out


if __name__ == "__main__":
    sys.exit(main(sys.argv))
