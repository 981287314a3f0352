#!/usr/bin/env python3
"""Saturation margin of every MOS device, from ngspice `show` tables.

The supply deck writes, at each of three gains, ngspice's table of every MOS
instance (`show m : vds vdsat id > show_<gain>.txt`, gains v1300, v800, v300).
This script reads the tables and prints, in mV,

    sat_margin_min_mv = ...    smallest |VDS| - |VDSAT| over every device at every gain
    sat_<block>_mv = ...       the same over the devices of one block (x1.<block>.*)
    <name>_mv = ...            one device's margin, for each "report:" line of the deck

with a comment line naming the worst device (and each block's worst) and its gain.

Exemptions come from the deck itself (its path is the first argument): comment
lines of the form

    * exempt: <instance path> <gains> <reason>

where the path is a flattened instance name below the bench (x1.xgc.xmcnr1;
* matches within one level), gains is "all" or a comma list (v300,v800), and
the reason is free text that must not be empty. Report lines are

    * report: <figure name> <instance path> <gain>

ngspice's `show` cuts each name to 21 characters. A device's path is read from
its model column (<path>:<model>), or, where that is cut before the colon, from
its name (m.<path>.m<model>); a name cut inside its path is refused, as are two
devices that read the same. Every device of a table that is not exempt must
give finite numbers: anything else is an error (exit 1), never a skip. An exempt
path that matches no device is printed as a note, since a drawn block renames
its devices.

A device whose drain, source and channel carry nothing (|VDS| under 1 uV and
|ID| under 1 pA, at every gain) has its drain and source on one net: a MOS
capacitor or a dummy. It has no saturation to judge; such devices are counted
and printed (`* shorted ...`), not judged. This is what lets the drawn halves'
extraction (devices X0, X1, ... with dummies beside the arrays) be read by the
same rules as the schematic; that no real device is shorted is LVS's to show.

The three tables' names are the deck's to give, in a comment line

    * gains: <name> <name> <name>

(the supply deck in VCTRL mode leaves it out: v1300, v800 and v300 by default; the
supply deck in TGC mode names its codes' gains g20, g10 and g0).

Usage: sat_margin.py DECK [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
"""
import fnmatch
import math
import os
import re
import sys

GAINS = ("v1300", "v800", "v300")
ROWS = ("vds", "vdsat", "id")


class Garbled(Exception):
    pass


def device_path(name, model):
    """x1.xgc.xmt1 from the model column (x1.xgc.xmt1:nshort_m), else from the
    device column (m.x1.xgc.xmt1.msky13); both are cut at 21 characters."""
    if ":" in model:
        return model.split(":")[0].lower()
    if not name.lower().startswith("m."):
        raise Garbled(f"device {name!r}: not a MOS instance name (m.<path>)")
    body = name[2:]
    cut = body.rfind(".m")
    if cut <= 0:
        raise Garbled(f"device {name!r}: name cut before its model part by show's width; "
                      "shorten the instance names")
    return body[:cut].lower()


def read_show(path):
    """{instance path: {vds, vdsat, id}} from one `show m : vds vdsat id` table."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error})")
    devices = {}
    names = None
    models = None
    rows = {}

    def close():
        if names is None:
            return
        for row in ROWS:
            if row not in rows:
                raise Garbled(f"{path}: a group of devices has no {row} row")
        if models is None or len(models) != len(names):
            raise Garbled(f"{path}: a group of devices has no model row to match")
        for k, name in enumerate(names):
            key = device_path(name, models[k])
            if key in devices:
                raise Garbled(f"{path}: two devices read as {key} (names cut by show's width)")
            devices[key] = {row: rows[row][k] for row in ROWS}

    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "device":
            close()
            names = words[1:]
            models = None
            rows = {}
        elif head in ROWS:
            if names is None:
                raise Garbled(f"{path}: a {head} row before any device row")
            values = []
            for word in words[1:]:
                try:
                    values.append(float(word))
                except ValueError:
                    raise Garbled(f"{path}: {head} of a device is not a number ({word!r})")
            if len(values) != len(names):
                raise Garbled(f"{path}: {head} row has {len(values)} values for {len(names)} devices")
            rows[head] = values
        elif head == "model":
            models = words[1:]
        elif head.endswith(":"):
            continue
        else:
            raise Garbled(f"{path}: unexpected line {line.strip()!r}")
    close()
    if not devices:
        raise Garbled(f"{path}: no MOS device in the table")
    return devices


def deck_gains(text, path):
    """The tables' names: the deck's '* gains:' line, else GAINS."""
    found = [line for line in text.split("\n") if re.match(r"\*\s*gains:", line)]
    if not found:
        return GAINS
    if len(found) > 1:
        raise Garbled(f"{path}: more than one gains line")
    names = tuple(found[0].split(":", 1)[1].split())
    if len(names) != 3 or len(set(names)) != 3 or not all(re.fullmatch(r"\w+", n) for n in names):
        raise Garbled(f"{path}: the gains line must name three tables")
    return names


def read_deck(path):
    """(exemptions, reports, gains) from the deck's comment lines."""
    exempt, report = [], []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Garbled(f"{path}: cannot read ({error})")
    names = deck_gains(text, path)
    for number, line in enumerate(text.split("\n"), 1):
        m = re.match(r"\*\s*exempt:\s*(\S+)\s+(\S+)\s*(.*)$", line)
        if m:
            pattern, gains, reason = m.group(1).lower(), m.group(2).lower(), m.group(3).strip()
            gains = names if gains == "all" else tuple(gains.split(","))
            if not reason or any(g not in names for g in gains):
                raise Garbled(f"{path}:{number}: exempt line needs a path, gains (all or {','.join(names)}) and a reason")
            exempt.append((pattern, gains, reason))
            continue
        m = re.match(r"\*\s*report:\s*(\w+)\s+(\S+)\s+(\S+)\s*$", line)
        if m:
            if m.group(3) not in names:
                raise Garbled(f"{path}:{number}: report gain must be one of {names}")
            report.append((m.group(1), m.group(2).lower(), m.group(3)))
        elif re.match(r"\*\s*(exempt|report):", line):
            raise Garbled(f"{path}:{number}: garbled {line.strip()!r}")
    return exempt, report, names


def matches(pattern, key):
    """fnmatch with * kept inside one level of the path."""
    regex = re.escape(pattern).replace(r"\*", r"[^.]*").replace(r"\?", r"[^.]")
    return re.fullmatch(regex, key) is not None


SHORT_V = 1e-6    # |VDS| below this, V
SHORT_I = 1e-12   # and |ID| below this, A: drain and source on one net


def shorted(tables):
    """Paths of the devices with no VDS and no current at every gain (MOS capacitors, dummies)."""
    keys = set.intersection(*(set(t) for t in tables.values()))
    out = set()
    for key in keys:
        values = [t[key] for t in tables.values()]
        if all(math.isfinite(v["vds"]) and math.isfinite(v["id"]) and abs(v["vds"]) < SHORT_V
               and abs(v["id"]) < SHORT_I for v in values):
            out.add(key)
    return out


def margins(tables, exempt, skip=frozenset()):
    """[(margin V, path, gain)] over the devices that count, and the exempt patterns used.
    SKIP: paths not judged (shorted devices)."""
    used = set()
    out = []
    for gain, devices in tables.items():
        for key, values in devices.items():
            hit = [p for p, gains, _ in exempt if gain in gains and matches(p, key)]
            if hit:
                used.update(hit)
                continue
            if key in skip:
                continue
            vds, vdsat = values["vds"], values["vdsat"]
            if not (math.isfinite(vds) and math.isfinite(vdsat)):
                raise Garbled(f"{key} at {gain}: vds or vdsat not finite")
            out.append((abs(vds) - abs(vdsat), key, gain))
    return out, used


def analyse(deck, folder):
    exempt, report, gains = read_deck(deck)
    tables = {g: read_show(os.path.join(folder, f"show_{g}.txt")) for g in gains}
    keys = [set(t) for t in tables.values()]
    if any(k != keys[0] for k in keys):
        raise Garbled("the three tables do not list the same devices")
    short = shorted(tables)
    rows, used = margins(tables, exempt, short)
    if not rows:
        raise Garbled("no device left to judge")
    lines = []
    worst = min(rows)
    lines.append(f"* worst device: {worst[1]} at {worst[2]}, {1000 * worst[0]:.1f} mV")
    lines.append(f"sat_margin_min_mv = {1000 * worst[0]:.6g}")
    blocks = sorted({key.split(".")[1] for _, key, _ in rows if key.count(".") >= 2})
    for block in blocks:
        mine = [r for r in rows if r[1].split(".")[1] == block]
        w = min(mine)
        lines.append(f"* worst of {block}: {w[1]} at {w[2]}")
        lines.append(f"sat_{block}_mv = {1000 * w[0]:.6g}")
    for name, key, gain in report:
        if key not in tables[gain]:
            raise Garbled(f"report {name}: no device {key}")
        v = tables[gain][key]
        lines.append(f"{name}_mv = {1000 * (abs(v['vds']) - abs(v['vdsat'])):.6g}")
    for pattern, _, _ in exempt:
        if pattern not in used:
            lines.append(f"* note: exempt path {pattern} matched no device")
    lone = sorted(k for k in short if not any(matches(p, k) for p, _, _ in exempt))
    if lone:
        lines.append(f"* shorted (capacitor or dummy: no VDS, no current), not judged: {len(lone)}: "
                     + " ".join(lone))
    lines.append(f"* devices judged: {len({r[1] for r in rows})} of {len(keys[0])} at three gains")
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: sat_margin.py DECK [FOLDER]", file=sys.stderr)
        return 1
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    try:
        for line in analyse(argv[1], folder):
            print(line)
    except Garbled as error:
        print(f"sat_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
